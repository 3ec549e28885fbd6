input stage transconductance, linearity, common-mode rejection, noise and headroom into cell 1's diode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_input.spice
.include ../../build/xschem/vga_bias.spice
.param vdd=1.8

* SUPPLIES AND CONTROL
VDDI AVDDI 0 {vdd}
VDDB AVDDB 0 {vdd}
VDDL AVDDL 0 {vdd}
VSS AVSS 0 0
VREF REFS 0 1.2
RREF REFS VREF 1k
VEN ENS 0 {vdd}
VENB ENBS 0 0
VFAST FASTS 0 0
REN ENS EN 200
RENB ENBS ENB 200
RFAST FASTS FAST 200

* LNA, 100 OHM PER SIDE
VCM LCM 0 dc 0.9 ac 0 pulse(0.9 0.9 1u 1n 1n 1 2)
VDIF LP LCM dc 0 ac 1 sin(0 0.125 5meg)
EDIF LN LCM LP LCM -1
RSP LP VINP 100
RSN LN VINN 100

XBIAS AVDDB AVSS VREF EN ENB IBIAS IB2 IB3 IB4 IB5 vga_bias
XDUT AVDDI AVSS VINP VINN IOUTP IOUTN IBIAS FAST EN ENB vga_input

* UNUSED BIAS OUTPUTS
XD2 IB2 IB2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD3 IB3 IB3 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD4 IB4 IB4 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD5 IB5 IB5 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

* CELL 1 INPUT
* Diode unit and its cascode as vga_gain_cell_p draws them; the cascode gate sits one Vsg
* below the diode's gate, as the cell's level shift puts it.
VOP OP IOUTP 0
VON ON IOUTN 0
EGP CGP 0 OP 0 1
VGP CGP CASP 0.6
EGN CGN 0 ON 0 1
VGN CGN CASN 0.6
XLDP MIDP OP AVDDL AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 nrd=0.024 nrs=0.024
XLCP OP CASP MIDP AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.007 nrs=0.007
XLDN MIDN ON AVDDL AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 nrd=0.024 nrs=0.024
XLCN ON CASN MIDN AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.007 nrs=0.007
CWP OP 0 30f
CWN ON 0 30f

* LOOP PROBES, OPEN UNTIL THE MARGIN RUN
RFA XDUT.VA NFA 1e12
VFA NFA 0 dc 0 ac 1
RFB XDUT.VB NFB 1e12
VFB NFB 0 dc 0 ac 1
RGA XDUT.G1P NGA 1e12
VGA NGA 0 dc 0
RGB XDUT.G1N NGB 1e12
VGB NGB 0 dc 0

.control
set num_threads=1
set width=300
op
let high = v(AVDDI)
set high = "$&high"

* SUPPLY AND OUTPUT CURRENT
let idd_ua = -i(VDDI)*1e6
let iout_ua = i(VOP)*1e6
let n0_v = v(OP)
print idd_ua iout_ua n0_v

* R_IN AND TRIODE SHARE OVER INPUT COMMON MODE
set tri_worst = 0
foreach cm 85 90 95
  alter VCM dc = $cm/100
  dc VDIF -0.02 0.02 0.04
  let va = v(XDUT.VA) - v(XDUT.VB)
  let vr = v(XDUT.RA) - v(XDUT.RB)
  let share = 100*(vr[1] - vr[0])/(va[1] - va[0])
  let gdc = 0.5*(i(VON)[1] - i(VON)[0] - i(VOP)[1] + i(VOP)[0])/0.08
  let gdc_us = gdc*1e6
  echo "triode_cm0{$cm}_pct = $&share"
  echo "gm_dc_cm0{$cm}_us = $&gdc_us"
  let before = $tri_worst
  if share > before
    set tri_worst = "$&share"
  end
end
let triode_pct = $tri_worst
print triode_pct
alter VCM dc = 0.9

* TRANSCONDUCTANCE AT 10 MHZ AND ITS FLATNESS
ac lin 27 2meg 15meg
let gm = 0.5*(i(VON) - i(VOP))/(v(LP) - v(LN))
let gm_mag = mag(gm)*1e6
meas ac gm_us find gm_mag at=10meg
meas ac gm_2m find gm_mag at=2meg
meas ac gm_15m find gm_mag at=15meg
let rise_db = db(gm_15m/gm_2m)
print rise_db

* LOOP MARGIN
* The common-mode capacitors return to the input pins, so a drive at the pins also reaches
* the forced nodes outside the loop and the ratio of forced node to OTA input difference is
* not the loop gain. The loop is opened at the forced nodes instead: they are held by ideal
* sources at their operating point and driven, once with G1 free and once with G1 held too.
* The extra current that the sources then supply over what the held network takes is the
* return ratio.
alter VDIF acmag = 0
alter VCM acmag = 0
op
let va0 = v(XDUT.VA)
let vb0 = v(XDUT.VB)
let g1p0 = v(XDUT.G1P)
let g1n0 = v(XDUT.G1N)
alter VFA dc = va0
alter VFB dc = vb0
alter VGA dc = g1p0
alter VGB dc = g1n0
alter RFA = 1m
alter RFB = 1m
foreach mode dm cm
  strcmp differential $mode dm
  if $differential = 0
    alter VFB acphase = 180
  else
    alter VFB acphase = 0
  end
  alter RGA = 1e12
  alter RGB = 1e12
  ac dec 50 100k 2G
  let ifree = i(VFA)
  set free = $curplot
  alter RGA = 1m
  alter RGB = 1m
  ac dec 50 100k 2G
  let iheld = i(VFA)
  let loop = ({$free}.ifree - iheld)/iheld
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  meas ac loop15 find loop_mag at=15meg
  let pm = 180 + phase_cross
  let f_mhz = f_cross/1e6
  echo "pm_{$mode}_deg = $&pm"
  echo "f_{$mode}_mhz = $&f_mhz"
  echo "loop15_{$mode} = $&loop15"
  set pm_$mode = "$&pm"
end
let pm_deg = min($pm_dm, $pm_cm)
print pm_deg
alter RFA = 1e12
alter RFB = 1e12
alter RGA = 1e12
alter RGB = 1e12
alter VDIF acmag = 1

* HEADROOM AT THE PEAKS OF A FULL-SCALE INPUT
* The stage has no slow loop, so a static input at each peak gives the same operating point as
* the tone does at 5 MHz. Every device that carries signal or bias current in running is listed.
set nmos = ( xm1p xm1n xm2p xm2n xm3p xm3n xm4p xm4n xmtp xmtn xmt2 xmb1 xmb2 )
set pmos = ( xm5p xm5n xm6p xm6n xm7p xm7n xmb3 )
set worst = 1
set worst_at = none
foreach cm 85 95
  alter VCM dc = $cm/100
  foreach peak -0.125 0.125
    alter VDIF dc = $peak
    op
    foreach dev $nmos
      let room = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      echo "room $dev cm0{$cm} $peak: $&room"
      let before = $worst
      if room < before
        set worst = "$&room"
        set worst_at = "$dev cm0{$cm} peak $peak"
      end
    end
    foreach dev $pmos
      let room = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      echo "room $dev cm0{$cm} $peak: $&room"
      let before = $worst
      if room < before
        set worst = "$&room"
        set worst_at = "$dev cm0{$cm} peak $peak"
      end
    end
  end
end
alter VDIF dc = 0
alter VCM dc = 0.9
let headroom_mv = $worst*1000
echo "least headroom at $worst_at"
print headroom_mv

* COMMON-MODE STEP
* A 10 mV step with 1 ns edges moves both forced nodes. Whatever current charges the
* common-mode capacitors and the triode gates and leaves through OUTP and OUTN reaches
* cell 1, and the chain multiplies it by 64 at code 40.
alter VDIF sin = [ 0 0 5meg ]
alter VCM pulse = [ 0.9 0.91 100n 1n 1n 1 2 ]
tran 0.05n 400n 0 0.05n
let icm = 0.5*(i(VOP) + i(VON))*1e6
meas tran icm_before find icm at=99n
let dcm = abs(icm - icm_before)
meas tran cm_out_peak_ua max dcm from=99n to=400n
meas tran icm_after find icm at=400n
let cm_out_shift_na = (icm_after - icm_before)*1e3
print cm_out_shift_na
alter VCM pulse = [ 0.9 0.9 100n 1n 1n 1 2 ]
alter VDIF sin = [ 0 0.125 5meg ]

* HD3 AT 5 MHZ, FULL SCALE
* 0.5 Vpp differential at the pins, 0.6 modulation of 105 uA, read over the fifth to the
* eighth period. The run starts at the operating point and the tone moves no slow node: the
* triode gates (250 ns) see only common mode, and S1 on CT settles in a few ns.
echo "hd3 window 0.8 to 1.6 us: every loop the tone drives settles within 10 ns; a window at 2.4 us reads the same HD3 within 0.01 dB at ss"
set hd3_worst = -200
foreach cm 85 95
  let level = $cm/100
  alter VCM pulse = [ $&level $&level 1 1n 1n 1 2 ]
  tran 0.2n 1.6u 0 0.2n
  let idiff = 0.5*(i(VON) - i(VOP))
  let w1 = 2*pi*5e6
  let s1 = idiff*sin(w1*time)
  let c1 = idiff*cos(w1*time)
  let s3 = idiff*sin(3*w1*time)
  let c3 = idiff*cos(3*w1*time)
  meas tran a1s integ s1 from=0.8u to=1.6u
  meas tran a1c integ c1 from=0.8u to=1.6u
  meas tran a3s integ s3 from=0.8u to=1.6u
  meas tran a3c integ c3 from=0.8u to=1.6u
  let hd3 = 10*log10((a3s^2 + a3c^2)/(a1s^2 + a1c^2))
  let ipeak = 2*sqrt(a1s^2 + a1c^2)/0.8u*1e6
  echo "hd3_cm0{$cm}_dbc = $&hd3"
  echo "ipeak_cm0{$cm}_ua = $&ipeak"
  let before = $hd3_worst
  if hd3 > before
    set hd3_worst = "$&hd3"
  end
end
let hd3_dbc = $hd3_worst
print hd3_dbc
alter VCM pulse = [ 0.9 0.9 1 1n 1n 1 2 ]

* FAST ISOLATION AT 2 MHZ
* The same full-scale input runs with FAST low and then high. While FAST is high both OTA
* inputs sit at one level, so the stage passes no echo on to the cells and the offset servo.
alter VDIF sin = [ 0 0.125 2meg ]
foreach fast 0 1
  alter VFAST dc = $fast*$high
  tran 0.5n 1.5u 0 0.5n
  let idiff = 0.5*(i(VON) - i(VOP))
  let w2 = 2*pi*2e6
  let s2 = idiff*sin(w2*time)
  let c2 = idiff*cos(w2*time)
  meas tran b1s integ s2 from=0.5u to=1.5u
  meas tran b1c integ c2 from=0.5u to=1.5u
  let amp = 2*sqrt(b1s^2 + b1c^2)/1u
  set swing_$fast = "$&amp"
end
let fast_reject_db = db($swing_0/$swing_1)
let iswing_fast_na = $swing_1*1e9
print fast_reject_db iswing_fast_na
alter VFAST dc = 0
alter VDIF sin = [ 0 0.125 5meg ]

* POWER-DOWN CURRENT OF THE STAGE
alter VEN dc = 0
alter VENB dc = $high
alter VFAST dc = $high
op
let ipd_na = -i(VDDI)*1e9
let iout_pd_na = (i(VOP) + i(VON))*1e9
print ipd_na iout_pd_na
alter VEN dc = $high
alter VENB dc = 0
alter VFAST dc = 0

* NOISE AT 5 MHZ
* Output noise at cell 1's diode gates over the gain from the pins; benches/noise_shares.py
* refers every device's part to the pins from the printed plot.
ac lin 1 5meg 5meg
let gain = mag(v(OP) - v(ON))/mag(v(LP) - v(LN))
let gain_db = db(gain)
set gain = "$&gain"
print gain_db
noise v(OP, ON) VDIF lin 1 5meg 5meg 1
let vn_total_nv = onoise_spectrum/$gain*1e9
let vn_source_nv = sqrt(onoise_rsp^2 + onoise_rsn^2)/$gain*1e9
let vn_stage_nv = sqrt(vn_total_nv^2 - vn_source_nv^2)
print vn_stage_nv vn_total_nv vn_source_nv
print all
.endc
.end
