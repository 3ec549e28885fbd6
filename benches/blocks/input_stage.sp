input stage transconductance, linearity, noise and supply current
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
VCM LN 0 dc 0.9
VDIF LP LN dc 0 ac 1 sin(0 0.25 5meg)
RSP LP VINP 100
RSN LN VINN 100

XBIAS AVDDB AVSS VREF EN ENB IBIAS IB2 IB3 IB4 IB5 vga_bias
XDUT AVDDI AVSS VINP VINN IOUTP IOUTN IBIAS FAST EN ENB vga_input

* UNUSED BIAS OUTPUTS
XD2 IB2 IB2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD3 IB3 IB3 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD4 IB4 IB4 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD5 IB5 IB5 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

* GAIN CELL 1 INPUT
VOP OP IOUTP 0
VON ON IOUTN 0
VCAS CAS 0 {vdd-1.15}
XLDP MIDP OP AVDDL AVDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145
XLCP OP CAS MIDP AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145
XLDN MIDN ON AVDDL AVDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145
XLCN ON CAS MIDN AVDDL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145

.control
set num_threads=1
op
let high = v(AVDDI)
set high = "$&high"

* R_IN AND TRIODE SHARE
save XDUT.VA XDUT.VB XDUT.RA XDUT.RB @m.XDUT.XM1P.msky130_fd_pr__nfet_01v8_lvt[id] @m.XDUT.XM1N.msky130_fd_pr__nfet_01v8_lvt[id]
dc VDIF -0.02 0.02 0.04
let va = v(XDUT.VA) - v(XDUT.VB)
let vr = v(XDUT.RA) - v(XDUT.RB)
let ir = (@m.XDUT.XM1N.msky130_fd_pr__nfet_01v8_lvt[id] - @m.XDUT.XM1P.msky130_fd_pr__nfet_01v8_lvt[id])/2
let rin_ohm = (va[1] - va[0])/(ir[1] - ir[0])
let triode_pct = 100*(vr[1] - vr[0])/(va[1] - va[0])
print rin_ohm triode_pct
set rin = "$&rin_ohm"
save all

* SUPPLY CURRENT
op
let idd_ua = -i(VDDI)*1e6
let ibias_ua = -i(VDDB)*1e6
let iout_ua = i(VOP)*1e6
print idd_ua ibias_ua iout_ua

* TRANSCONDUCTANCE OVER INPUT COMMON MODE
set flat_worst = 0
set err_worst = 0
foreach cm 85 90 95
  alter VCM dc = $cm/100
  ac lin 27 2meg 15meg
  let gm = 0.5*(i(VON) - i(VOP))/(v(LP) - v(LN))
  let gm_db = db(gm*$rin)
  meas ac gm_max max gm_db
  meas ac gm_min min gm_db
  meas ac gm_10m find gm_db at=10meg
  let flat = gm_max - gm_min
  echo "flat_cm0{$cm}_db = $&flat"
  echo "gm_err_cm0{$cm}_db = $&gm_10m"
  let before = $flat_worst
  if flat > before
    set flat_worst = "$&flat"
  end
  let before = $err_worst
  if abs(gm_10m) > abs(before)
    set err_worst = "$&gm_10m"
  end
end
let flat_db = $flat_worst
let gm_err_db = $err_worst
print flat_db gm_err_db
alter VCM dc = 0.9

* HD3 AT 5 MHZ, 0.5 VPP DIFFERENTIAL
tran 0.25n 1.4u 0 0.25n
let idiff = 0.5*(i(VON) - i(VOP))
let w1 = 2*pi*5e6
let s1 = idiff*sin(w1*time)
let c1 = idiff*cos(w1*time)
let s3 = idiff*sin(3*w1*time)
let c3 = idiff*cos(3*w1*time)
meas tran a1s integ s1 from=0.6u to=1.4u
meas tran a1c integ c1 from=0.6u to=1.4u
meas tran a3s integ s3 from=0.6u to=1.4u
meas tran a3c integ c3 from=0.6u to=1.4u
let hd3_dbc = 10*log10((a3s^2 + a3c^2)/(a1s^2 + a1c^2))
let ipeak_ua = 2*sqrt(a1s^2 + a1c^2)/0.8u*1e6
print hd3_dbc ipeak_ua

* FAST ISOLATION AT 2 MHZ
* The same 0.5 Vpp input runs with FAST low and then high. In FAST the OTA inputs must
* sit at one common-mode level, so the stage passes no echo on to the offset servo.
alter VDIF sin = [ 0 0.25 2meg ]
set swing = ( 0 0 )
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
alter VDIF sin = [ 0 0.25 5meg ]

* NOISE AT 5 MHZ
* The noise is integrated over 200 kHz around 5 MHz, since the integrated plot is the one
* left current and it lists each device's part.
noise v(OP, ON) VDIF lin 5 4.9meg 5.1meg 1
let band = 200k
let vn_nv = inoise_total/sqrt(band)*1e9
let vn_source_nv = sqrt(inoise_total_rsp^2 + inoise_total_rsn^2)/sqrt(band)*1e9
let vn_stage_nv = sqrt(vn_nv^2 - vn_source_nv^2)
print vn_nv vn_stage_nv vn_source_nv

* POWER-DOWN CURRENT OF BOTH BLOCKS
* Every control input sits at its PD level, FAST high as the sequencer drives it.
alter VEN dc = 0
alter VENB dc = $high
alter VFAST dc = $high
op
let ipd_ua = -(i(VDDI) + i(VDDB))*1e6
let iout_pd_na = (i(VOP) + i(VON))*1e9
print ipd_ua iout_pd_na
.endc
.end
