* vga_output block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_output.spice

.param vdd=1.8
.param t0=0 t1=0 t2=0 t3=0 t4=1 t5=0
.param fast=0 clamp=0 en=1
.param icm=0 ioff=0 iamp=0 wake=0 echo=0 iecho=0
.param ibias=50u

* SUPPLIES AND CONTROLS
vdda avdd 0 {vdd}
vddb vddb 0 {vdd}
vss avss 0 0
ven en 0 pwl(0 {vdd*en*(1-wake)} 50n {vdd*en*(1-wake)} 51n {vdd*en})
venb enb 0 pwl(0 {vdd*(1-en*(1-wake))} 50n {vdd*(1-en*(1-wake))} 51n {vdd*(1-en)})
vclamp clamp 0 pwl(0 {vdd*max(clamp,wake)} 650n {vdd*max(clamp,wake)} 651n {vdd*clamp})
vfast fast 0 pwl(0 {vdd*max(fast,max(wake,echo))} 650n {vdd*max(fast,max(wake,echo))} 651n {vdd*fast}
+ 3u {vdd*fast} 3.001u {vdd*max(fast,echo)} 3.161u {vdd*max(fast,echo)} 3.162u {vdd*fast})
vt0 tap0 0 {vdd*t0}
vt1 tap1 0 {vdd*t1}
vt2 tap2 0 {vdd*t2}
vt3 tap3 0 {vdd*t3}
vt4 tap4 0 {vdd*t4}
vt5 tap5 0 {vdd*t5}
ibias vddb ibias pwl(0 {ibias*en*(1-wake)} 50n {ibias*en*(1-wake)} 150n {ibias*en})

* GAIN CELL 3 STAND-IN
.subckt cell_out out vddb avss isink=210u isource=105u
xsd nd nd avss avss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xs  ns nd avss avss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xsc out ncas ns avss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vncas ncas avss 1.1
isd vddb nd {isink}
xpd pd pd vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xp  ps pd vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xpc out pcas ps vddb sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
vpcas vddb pcas 1.1
ipd pd avss {isource}
.ends

* code 0: the cell sources 105 uA and sinks 210 uA per side, and is off in PD like the real one
xcp inp vddb avss cell_out isink={(210u+icm+ioff/2)*en} isource={105u*en}
xcn inn vddb avss cell_out isink={(210u+icm-ioff/2)*en} isource={105u*en}
isig inn inp dc 0 ac 1 sin(0 {iamp} 5meg)

* ECHO
* The input stage drops its signal while FAST is high, so the 2 MHz echo is gated by FAST.
becho inn inp i = {echo*iecho}*sin(2*pi*2e6*time)*(1 - v(fast)/{vdd})

* DEVICE UNDER TEST
xdut avdd avss inp inn voutp voutn ibias tap0 tap1 tap2 tap3 tap4 tap5 clamp fast en enb vga_output
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* unit resistor for the tap law
xunit runit 0 0 sky130_fd_pr__res_high_po_5p73 L=0.92 mult=1 m=1
vunit runit 0 0.1

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT AND SUPPLY
op
let half = v(avdd)/2
let idd_ua = -i(vdda)*1e6
let out_cm_err_mv = ((v(voutp) + v(voutn))/2 - half)*1000
let string_cm_err_mv = (v(xdut.vcm) - half)*1000
let runit = 0.1/abs(i(vunit))
set runit = "$&runit"
print idd_ua out_cm_err_mv string_cm_err_mv

* CMFB RANGE
* The cells' common-mode current moved by 50 % of 105 uA either way.
alterparam icm=-52.5u
reset
op
let cm_err_low_mv = (v(xdut.vcm) - v(avdd)/2)*1000
print cm_err_low_mv
alterparam icm=52.5u
reset
op
let cm_err_high_mv = (v(xdut.vcm) - v(avdd)/2)*1000
print cm_err_high_mv
alterparam icm=0

* TRANSIMPEDANCE PER TAP
* Checked against the designed string ratio, which carries the 1.30 dB centring of the chain.
set worst = 0
foreach tap 0 1 2 3 4 5
  alterparam t0 = 0
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  alterparam t4 = 0
  alterparam t5 = 0
  alterparam t$tap = 1
  reset
  ac dec 40 100k 1g
  let zd = mag(v(voutp) - v(voutn))
  meas ac z10 find zd at=10e6
  meas ac z1 find zd at=1e6
  let zlim = z1/sqrt(2)
  meas ac fp when zd=zlim fall=1
  let rtap = 32*$runit*10^(($tap - 0.06 + 1.30)/20)
  let zerr = 20*log10(z10/rtap)
  let pole = fp/1e6
  echo "zt_ohm_tap$tap = $&z10"
  echo "zt_err_db_tap$tap = $&zerr"
  echo "pole_mhz_tap$tap = $&pole"
  let before = $worst
  if abs(zerr) > before
    set worst = "$&zerr"
  end
  if $tap = 4
    set ztap4 = "$&z10"
  end
end
let pole_mhz = pole
let zt_err_worst_db = $worst
print pole_mhz zt_err_worst_db

* SERVO CORNERS AT TAP 4
* The slow corner is taken against the flat band at 2 MHz. The fast one is taken against the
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
print servo_slow_khz
alterparam fast = 1
reset
ac dec 40 100 100meg
let ratio = mag(v(voutp) - v(voutn))/{$slowplot}.zslow
meas ac ffast when ratio=0.7071 rise=1
let servo_fast_mhz = ffast/1e6
print servo_fast_mhz
alterparam fast = 0

* HD3 AT 5 MHZ, 0.5 VPP DIFFERENTIAL, TAPS 4 AND 0
foreach tap 4 0
  alterparam t0 = 0
  alterparam t4 = 0
  alterparam t$tap = 1
  let amp = 0.25/(32*$runit*10^(($tap - 0.06 + 1.30)/20))
  alterparam iamp = $&amp
  reset
  save v(voutp) v(voutn)
  tran 0.25n 2.6u 0.6u 0.25n
  linearize v(voutp) v(voutn)
  let outd = v(voutp) - v(voutn)
  fft outd
  let hd3 = 20*log10(mag(outd[30])/mag(outd[10]))
  echo "hd3_dbc_tap$tap = $&hd3"
end
alterparam iamp = 0
alterparam t0 = 0
alterparam t4 = 1

* WAKE WITH 20 UA DIFFERENTIAL OFFSET
alterparam ioff = 20u
alterparam wake = 1
reset
save v(voutp) v(voutn) v(xdut.vocm)
tran 1n 3u 0 1n
let outd = v(voutp) - v(voutn)
let clampd = v(voutp) - v(xdut.vocm)
meas tran off1 avg outd from=0.8u to=1.0u
meas tran off3 avg outd from=2.8u to=3.0u
meas tran pd_out max v(voutp) from=10n to=45n
meas tran clamp_dev max clampd from=500n to=640n
let servo_offset_mv = abs(off1)*1000
let servo_offset_3us_mv = abs(off3)*1000
let pd_vout_mv = pd_out*1000
let clamp_err_mv = abs(clamp_dev)*1000
print servo_offset_mv servo_offset_3us_mv clamp_err_mv pd_vout_mv
alterparam wake = 0

* ECHO ACROSS A 160 NS FAST PULSE
* FAST is high until 650 ns, so the servo starts from the true offset, and again from 3.001
* to 3.161 us. The echo is 0.5 Vpp differential at the outputs at tap 4.
let iecho = 0.25/$ztap4
alterparam iecho = $&iecho
alterparam echo = 1
reset
save v(voutp) v(voutn)
tran 0.5n 4.3u 0 0.5n
let outd = v(voutp) - v(voutn)
meas tran echo_pp pp outd from=2u to=3u
meas tran echo_before avg outd from=2u to=3u
meas tran echo_after avg outd from=3.2u to=4.2u
let echo_vpp = echo_pp
let echo_offset_before_mv = echo_before*1000
let fast_step_offset_mv = abs(echo_after)*1000
let fast_step_change_mv = abs(echo_after - echo_before)*1000
print echo_vpp echo_offset_before_mv fast_step_offset_mv fast_step_change_mv
alterparam echo = 0
alterparam ioff = 0

* POWER-DOWN CURRENT
* The sequencer holds CLAMP and FAST high in PD.
alterparam en = 0
alterparam clamp = 1
alterparam fast = 1
reset
op
let pd_ua = -i(vdda)*1e6
print pd_ua
.endc
.end
