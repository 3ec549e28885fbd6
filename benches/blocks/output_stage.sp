vga_output block bench: string, taps, loads, CMFB, offset servo, clamp and power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_output.spice

.param vdd=1.8
.param t0=1 t1=0 t2=0 t3=0 t4=0 t5=0
.param fast=0 clamp=0 en=1
.param units=1 iamp=0 ierr=0 acd=1 aprobe=0 tfall=1

* SUPPLIES AND CONTROLS
vdda avdd 0 {vdd}
vddc vddc 0 {vdd}
vss avss 0 0
ven ens 0 {vdd*en}
venb enbs 0 {vdd*(1-en)}
vclamp clamps 0 {vdd*clamp}
vfast fasts 0 pwl(0 {vdd*fast} {tfall} {vdd*fast} {tfall + 1n} 0)
vt0 tap0s 0 {vdd*t0}
vt1 tap1s 0 {vdd*t1}
vt2 tap2s 0 {vdd*t2}
vt3 tap3s 0 {vdd*t3}
vt4 tap4s 0 {vdd*t4}
vt5 tap5s 0 {vdd*t5}
ren ens en 200
renb enbs enb 200
rclamp clamps clamp 200
rfast fasts fast 200
rt0 tap0s tap0 200
rt1 tap1s tap1 200
rt2 tap2s tap2 200
rt3 tap3s tap3 200
rt4 tap4s tap4 200
rt5 tap5s tap5 200

* BIAS COPY
* A pfet_01v8_lvt copy with L = 2, as in vga_bias, delivers the 50 uA.
iref rb 0 {50u*en}
xrb rb rb vddc vddc sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xrc ibias rb vddc vddc sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* GAIN CELL 3 STAND-IN
* Per side an ideal source of units x 105 uA, carrying the signal, behind a pfet_01v8_lvt
* cascode of the cell's size, and an ideal sink of (units - 1) x 105 uA + 10 uA, the cell's
* bank, behind an nfet_01v8 cascode of the bank's width. What is left, 95 uA, is the output
* stage's to sink, about the chain's DC at ss.
.subckt cell3_side out vddc ps isink=10u units=1 wbank=1
xpc out pcas ps vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W={40*units} nf={4*units} ad={11.6*units} as={11.6*units} pd={81.2*units} ps={81.2*units} nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0
vpcas vddc pcas 0.85
xnc out ncas ns 0 sky130_fd_pr__nfet_01v8 L=0.5 W={wbank} nf=1 ad={0.29*wbank} as={0.29*wbank} pd={2*wbank+0.58} ps={2*wbank+0.58} nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vncas ncas 0 {0.8 + 0.1*units}
ins ns 0 {isink}
.ends

xcp inp vddc psp cell3_side units={units} isink={((units - 1)*105u + 10u)*en} wbank={10*(units - 1) + 2}
xcn inn vddc psn cell3_side units={units} isink={((units - 1)*105u + 10u)*en} wbank={10*(units - 1) + 2}
isp vddc psp dc {units*105u*en} ac {acd} sin({units*105u*en} {iamp} 5meg)
isn vddc psn dc {units*105u*en} ac {acd} 180 sin({units*105u*en} {-iamp} 5meg)

* DIFFERENTIAL DC ERROR
* Half of it into INP and half out of INN, stepped at 100 ns.
ierr inn inp dc 0 pwl(0 0 100n 0 101n {ierr/2})

* DEVICE UNDER TEST AND ADC DRIVER INPUT
xdut avdd avss inp inn voutp voutn ibias tap0 tap1 tap2 tap3 tap4 tap5 clamp fast en enb vga_output
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* CMFB PROBE
* As in the whole-core loop bench, a current into VOCM with no DC.
iprobe 0 xdut.vocm dc 0 ac {aprobe}

* UNIT SEGMENT OF R_IN AND THE STRING
xunit runit 0 0 sky130_fd_pr__res_high_po_5p73 L=0.92 mult=1
vunit runit 0 0.1

.control
set num_threads=1

* OPERATING POINT AT CODES 0 AND 40
* Code 0 is cell 3 at unity on tap 0, code 40 is cell 3 at 4 on tap 4.
set cmworst = 0
set roomworst = 1e6
foreach case 0 40
  if $case = 0
    alterparam units = 1
    alterparam t0 = 1
    alterparam t4 = 0
  else
    alterparam units = 4
    alterparam t0 = 0
    alterparam t4 = 1
  end
  reset
  op
  let cmerr = abs((v(voutp) + v(voutn))/2 - v(avdd)/2)*1000
  let iload = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8[id]*8e6
  echo "vocm_err_mv_code$case = $&cmerr"
  echo "load_ua_code$case = $&iload"
  let before = $cmworst
  if cmerr > before
    set cmworst = "$&cmerr"
  end

  * STATIC HEADROOM
  * Vds - Vdsat of every saturated device. The load units share MDP's Vdsat, since they
  * run at its current density.
  let room = vector(24)
  let room[0] = v(xdut.xlp) - @m.xdut.xmdp.msky130_fd_pr__nfet_01v8[vdsat]
  let room[1] = v(xdut.xln) - @m.xdut.xmdn.msky130_fd_pr__nfet_01v8[vdsat]
  let room[2] = @m.xdut.xmkp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkp.msky130_fd_pr__nfet_01v8[vdsat]
  let room[3] = @m.xdut.xmkn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkn.msky130_fd_pr__nfet_01v8[vdsat]
  let room[4] = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmdp.msky130_fd_pr__nfet_01v8[vdsat]
  let room[5] = @m.xdut.xmkdp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkdp.msky130_fd_pr__nfet_01v8[vdsat]
  let room[6] = @m.xdut.xmkdn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkdn.msky130_fd_pr__nfet_01v8[vdsat]
  let room[7] = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let room[8] = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let room[9] = v(xdut.tailc) - @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  let room[10] = abs(@m.xdut.xmpop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[11] = abs(@m.xdut.xmpon.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpon.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[12] = abs(@m.xdut.xmt2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmt2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[13] = abs(@m.xdut.xmt2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmt2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[14] = abs(@m.xdut.xmi1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmi1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[15] = abs(@m.xdut.xmi1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmi1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[16] = @m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vdsat]
  let room[17] = abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[18] = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[19] = v(avdd) - v(xdut.tt) - abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[20] = v(xdut.sl0) - v(xdut.tails) - abs(@m.xdut.xmsl0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room[21] = v(xdut.vbp) - @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  let room[22] = v(ibias) - @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  let room[23] = @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  let roommin = vecmin(room)*1000
  echo "static_room_mv_code$case = $&roommin"
  let before = $roomworst
  if roommin < before
    set roomworst = "$&roommin"
  end
  if $case = 0
    let vsat_load = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8[vdsat]
    let vsat_casc = @m.xdut.xmkp.msky130_fd_pr__nfet_01v8[vdsat]
    set vsat_load = "$&vsat_load"
    set vsat_casc = "$&vsat_casc"
  end
  if $case = 40
    let idd_ua = -i(vdda)*1e6
    echo "idd_ua = $&idd_ua"
  end

  * CMFB RETURN RATIO
  alterparam acd = 0
  alterparam aprobe = 1u
  reset
  ac dec 40 1k 10g
  let loop = v(xdut.vcm)/(v(xdut.vocm) - v(xdut.vcm))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_mag=1 fall=last
  meas ac phase_unity find loop_phase at=f_unity
  let pm = 180 + phase_unity
  let fu = f_unity/1e6
  echo "pm_cmfb_deg_code$case = $&pm"
  echo "f_unity_cmfb_mhz_code$case = $&fu"
  if $case = 0
    set pm_worst = "$&pm"
  else
    let before = $pm_worst
    if pm < before
      set pm_worst = "$&pm"
    end
  end
  alterparam acd = 1
  alterparam aprobe = 0
  setplot const
end
let vocm_err_mv = $cmworst
let static_room_mv = $roomworst
let pm_cmfb_deg = $pm_worst
print vocm_err_mv static_room_mv pm_cmfb_deg

* TAP RATIOS AND POLE, CODE 40
* R_in is 32 units, so each tap's transimpedance over R_in is its gain in dB. The law is
* f dB less the 0.06 dB that centres the 6.02 dB coarse step. The error at 10 MHz holds the
* tap-to-load pole, the one at 1 MHz only the string's ratios.
op
let runit = 0.1/abs(i(vunit))
set rin = "$&runit"
let rin_kohm = 32*runit/1000
print rin_kohm
set tapworst = 0
set ratioworst = 0
foreach tap 0 1 2 3 4 5
  alterparam t0 = 0
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  alterparam t4 = 0
  alterparam t5 = 0
  alterparam t$tap = 1
  reset
  ac dec 40 100k 2g
  let zd = mag(v(voutp) - v(voutn))
  meas ac z1 find zd at=1e6
  meas ac z10 find zd at=10e6
  let zlim = z1/sqrt(2)
  meas ac fp when zd=zlim fall=1
  let tapdb = 20*log10(z10/(32*$rin))
  let taperr = tapdb - ($tap - 0.06)
  let ratioerr = 20*log10(z1/(32*$rin)) - ($tap - 0.06)
  echo "tap{$tap}_err_1m_db = $&ratioerr"
  let before = $ratioworst
  if abs(ratioerr) > abs(before)
    set ratioworst = "$&ratioerr"
  end
  let pole = fp/1e6
  echo "tap{$tap}_db = $&tapdb"
  echo "tap{$tap}_err_db = $&taperr"
  echo "pole_mhz_tap$tap = $&pole"
  let before = $tapworst
  if abs(taperr) > abs(before)
    set tapworst = "$&taperr"
  end
  if $tap = 5
    let tau = 1e9/(2*pi*fp)
    set pole5 = "$&pole"
    set tau5 = "$&tau"
    set rstring = "$&z1"
  end
  if $tap = 0
    set ztap0 = "$&z1"
  end
  setplot const
end
let tap_err_db = $tapworst
let tap_err_1m_db = $ratioworst
let pole_mhz = $pole5
let pole_tau_ns = $tau5
let rstring_kohm = $rstring/1000
print tap_err_db tap_err_1m_db pole_mhz pole_tau_ns rstring_kohm

* SERVO CORNERS, TAP 4
* The slow corner is read against the flat band at 2 MHz. The fast one is read against the
* slow response at each frequency, so the tap-to-load pole drops out.
alterparam t5 = 0
alterparam t4 = 1
reset
ac dec 40 100 100meg
let zslow = mag(v(voutp) - v(voutn))
set slowplot = $curplot
meas ac zmid find zslow at=2e6
let zlim = zmid/sqrt(2)
meas ac fslow when zslow=zlim rise=1
let servo_slow_khz = fslow/1e3
set servo_slow = "$&servo_slow_khz"
alterparam fast = 1
reset
ac dec 40 100 100meg
let ratio = mag(v(voutp) - v(voutn))/{$slowplot}.zslow
meas ac ffast when ratio=0.7071 rise=1
let servo_fast_khz = ffast/1e3
echo "servo_slow_khz = $servo_slow"
print servo_fast_khz

* SERVO SETTLING WITH FAST HIGH, CODE 40
* A 20 uA differential DC error steps in at 100 ns; the figure is the time from the step
* until the output offset stays below 5 mV. FAST then falls at 600 ns, and the offset must
* hold while the slow tail takes over.
alterparam ierr = 20u
alterparam tfall = 600n
reset
save v(voutp) v(voutn)
tran 0.2n 1.1u 0 0.2n
let outd = abs(v(voutp) - v(voutn))
let outfast = outd*(time lt 590n)
meas tran offset_peak max outd from=100n to=590n
meas tran offset_end find outd at=590n
meas tran offset_slow find outd at=1.1u
meas tran t_last when outfast=5m cross=last
let servo_settle_ns = (t_last - 100n)*1e9
let servo_peak_mv = offset_peak*1000
let servo_end_mv = offset_end*1000
let servo_fall_mv = abs(offset_slow - offset_end)*1000
print servo_settle_ns servo_peak_mv servo_end_mv servo_fall_mv
alterparam ierr = 0
alterparam tfall = 1
alterparam fast = 0
setplot const

* HD3 AT 5 MHZ, CODE 0 ON TAP 0 AND CELL 3 AT UNITY ON TAP 5
* Tap 0 runs the string ends at VOCM +/- 0.22 V, which is 0.5 Vpp differential at the port.
* Tap 5 gives 0.5 Vpp at the port. The window opens at 0.6 us: the CMFB settles within
* about 100 ns of the start, and the servo, slow here, never sees DC from the tone.
echo "HD3 window 0.6 to 1.4 us, after the CMFB has settled; the slow servo's corner is far below 5 MHz"
alterparam units = 1
set hd3worst = -200
foreach tap 0 5
  alterparam t0 = 0
  alterparam t4 = 0
  alterparam t5 = 0
  alterparam t$tap = 1
  if $tap = 0
    let amp = 0.44/$rstring
  else
    let amp = 0.25/$rstring
  end
  alterparam iamp = $&amp
  reset
  save v(voutp) v(voutn) v(inp) v(inn) v(xdut.xlp) v(xdut.xln)
  tran 0.2n 1.4u 0 0.2n
  let endsmin = vecmin(v(inp) - v(inn))
  let endsmax = vecmax(v(inp) - v(inn))
  let cascp = v(inp) - v(xdut.xlp)
  let cascn = v(inn) - v(xdut.xln)
  let rsig = vector(4)
  let rsig[0] = (vecmin(cascp) - $vsat_casc)*1000
  let rsig[1] = (vecmin(cascn) - $vsat_casc)*1000
  let rsig[2] = (vecmin(v(xdut.xlp)) - $vsat_load)*1000
  let rsig[3] = (vecmin(v(xdut.xln)) - $vsat_load)*1000
  let rsigmin = vecmin(rsig)
  echo "signal_room_mv_tap$tap = $&rsigmin"
  let before = $roomworst
  if rsigmin < before
    set roomworst = "$&rsigmin"
  end
  let endspk = (endsmax - endsmin)/4
  echo "string_end_peak_v_tap$tap = $&endspk"
  linearize v(voutp) v(voutn)
  let vd = v(voutp) - v(voutn)
  let w = 2*pi*5e6
  let m = (time ge 0.6u)*(time lt 1.4u)
  let n = mean(m)
  let c1 = 2*mean(vd*cos(w*time)*m)/n
  let s1 = 2*mean(vd*sin(w*time)*m)/n
  let c3 = 2*mean(vd*cos(3*w*time)*m)/n
  let s3 = 2*mean(vd*sin(3*w*time)*m)/n
  let vpp = 2*sqrt(c1^2 + s1^2)
  let hd3 = 20*log10(sqrt(c3^2 + s3^2)/sqrt(c1^2 + s1^2))
  echo "vout_pp_tap$tap = $&vpp"
  echo "hd3_tap{$tap}_dbc = $&hd3"
  let before = $hd3worst
  if hd3 > before
    set hd3worst = "$&hd3"
  end
  setplot const
end
let hd3_dbc = $hd3worst
let headroom_mv = $roomworst
print hd3_dbc headroom_mv
alterparam iamp = 0

* CLAMP
alterparam t5 = 0
alterparam t0 = 1
alterparam clamp = 1
reset
op
let clamp_err_mv = abs((v(voutp) + v(voutn))/2 - v(xdut.vocm))*1000
let clamp_diff_mv = abs(v(voutp) - v(voutn))*1000
print clamp_err_mv clamp_diff_mv

* POWER-DOWN
* The sequencer holds CLAMP and FAST high in PD.
alterparam en = 0
alterparam fast = 1
reset
op
let pd_ua = -i(vdda)*1e6
let pd_vout_mv = (v(voutp) + v(voutn))*500
print pd_ua pd_vout_mv
.endc
.end
