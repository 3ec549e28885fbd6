bias generator start-up from every node at 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.param vdd=1.8

* SUPPLIES AND CONTROL
VDD AVDD 0 {vdd}
VSS AVSS 0 0
VREF REFS 0 1.2
RREF REFS VREF 1k
VEN ENS 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
VENB ENBS 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
REN ENS EN 200
RENB ENBS ENB 200

XBIAS AVDD AVSS VREF EN ENB IB1 IB2 IB3 IB4 IB5 vga_bias

* RECEIVING DIODES
V1 IB1 D1 0
V2 IB2 D2 0
V3 IB3 D3 0
V4 IB4 D4 0
V5 IB5 D5 0
XD1 D1 D1 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD2 D2 D2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD3 D3 D3 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD4 D4 D4 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD5 D5 D5 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

.control
set num_threads=1
save i(V1) i(V2) i(V3) i(V4) i(V5) i(VDD)
tran 0.2n 1.5u uic

* SETTLING PER OUTPUT
let tmax = 0
let imin = 1
let imax = 0
foreach k 1 2 3 4 5
  let ib = i(V$k)
  meas tran ifinal avg ib from=1.3u to=1.5u
  let err = abs(ib/ifinal - 1)
  meas tran tsettle when err=0.05 cross=last
  if tsettle > tmax
    let tmax = tsettle
  end
  if ifinal < imin
    let imin = ifinal
  end
  if ifinal > imax
    let imax = ifinal
  end
end
meas tran idd avg i(VDD) from=1.3u to=1.5u
let t_bias_ns = (tmax - 100n)*1e9
let ib_min_ua = imin*1e6
let ib_max_ua = imax*1e6
let idd_ua = -idd*1e6
print t_bias_ns ib_min_ua ib_max_ua idd_ua
.endc
.end
