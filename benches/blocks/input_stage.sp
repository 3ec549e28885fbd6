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
set temp_corner = $temp

* R_IN AND TRIODE SHARE FROM TWO OPERATING POINTS
alter VDIF dc 0.02
op
let va1 = v(XDUT.VA) - v(XDUT.VB)
let vr1 = v(XDUT.RA) - v(XDUT.RB)
let ir1 = (@m.XDUT.XM1N.msky130_fd_pr__nfet_01v8_lvt[id] - @m.XDUT.XM1P.msky130_fd_pr__nfet_01v8_lvt[id])/2
alter VDIF dc -0.02
op
let va2 = v(XDUT.VA) - v(XDUT.VB)
let vr2 = v(XDUT.RA) - v(XDUT.RB)
let ir2 = (@m.XDUT.XM1N.msky130_fd_pr__nfet_01v8_lvt[id] - @m.XDUT.XM1P.msky130_fd_pr__nfet_01v8_lvt[id])/2
let rin_ohm = (va1 - va2)/(ir1 - ir2)
let triode_pct = 100*(vr1 - vr2)/(va1 - va2)
print rin_ohm triode_pct
alter VDIF dc 0

* SUPPLY CURRENT
op
let idd_ua = -i(VDDI)*1e6
let ibias_ua = -i(VDDB)*1e6
let iout_ua = i(VOP)*1e6
print idd_ua ibias_ua iout_ua

* TRANSCONDUCTANCE OVER INPUT COMMON MODE
let flat_worst_db = 0
let gm_err_worst_db = 0
foreach cm 0.85 0.90 0.95
  alter VCM dc $cm
  ac lin 27 2meg 15meg
  let gm = 0.5*(i(VON) - i(VOP))/v(VDIF)
  let gm_db = 20*log10(mag(gm*rin_ohm))
  meas ac gm_max max gm_db
  meas ac gm_min min gm_db
  meas ac gm_10m find gm_db at=10meg
  let flat = gm_max - gm_min
  echo "cm = $cm"
  print flat gm_10m
  if flat > flat_worst_db
    let flat_worst_db = flat
  end
  if abs(gm_10m) > abs(gm_err_worst_db)
    let gm_err_worst_db = gm_10m
  end
end
let flat_db = flat_worst_db
let gm_err_db = gm_err_worst_db
print flat_db gm_err_db
alter VCM dc 0.9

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

* NOISE AT 5 MHZ
noise v(OP, ON) VDIF lin 1 5meg 5meg
setplot noise1
let vn_nv = sqrt(inoise_spectrum[0])*1e9
let gain2 = onoise_spectrum[0]^2/inoise_spectrum[0]^2
let vn_source_nv = sqrt((onoise_rsp^2 + onoise_rsn^2)/gain2)*1e9
let vn_stage_nv = sqrt(vn_nv^2 - vn_source_nv^2)
print vn_nv vn_stage_nv vn_source_nv
print all > noise_contributions.txt
setplot const

* POWER-DOWN CURRENT OF BOTH BLOCKS
alter VEN dc 0
alter VENB dc {vdd}
alter VFAST dc {vdd}
op
let ipd_ua = -(i(VDDI) + i(VDDB))*1e6
let iout_pd_na = (i(VOP) + i(VON))*1e9
print ipd_ua iout_pd_na
.endc
.end
