dulcet-echo model bench: NMOS cell current gain at 10 MHz as cell 2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param d0=0 d1=0 idc=105u

* SUPPLIES AND CONTROL
VDD AVDD 0 {vdd}
VDDB AVDDB 0 {vdd}
VD0 D0S 0 {d0*vdd}
VD1 D1S 0 {d1*vdd}
VEN ENS 0 {vdd}
VENB ENBS 0 0
VSET SETS 0 0
RD0 D0S D0 200
RD1 D1S D1 200
REN ENS EN 200
RENB ENBS ENB 200
RSET SETS SETTLE 200

* BIAS GENERATOR
* The macro's own, so every block runs on the bias currents of this corner.
* The input stage's own copy runs into a diode through VIBM. Upstream blocks deliver 2.1 times
* it (M5 of the input stage), so the bench's upstream sources follow it at every corner.
VREF REFS 0 1.2
RREF REFS VREF 1k
XBIAS AVDDB 0 VREF EN ENB IBI IB1 IBIAS IBL IBO vga_bias
VIBM IBI IBIM 0
XDIBI IBIM IBIM 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XDIB1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XDIBO IBO IBO 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

* CELL 1 STAND-IN AT A1 = 1
* As in the NMOS cell's own gain bench: ideal sources feed cell 1's output cascode, so the cell
* sees that cascode's drain and the drains of cell 1's idle cascodes and idle bank cascodes.
IINP AVDDB UP dc {idc} ac 0.5
IINN AVDDB UN dc {idc} ac 0.5 180
VCS CS 0 {vdd-0.93}
XSCP C1P CS UP AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSCN C1N CS UN AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSOP[1] C1P AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSOP[2] C1P AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSOP[3] C1P AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSON[1] C1N AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSON[2] C1N AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSON[3] C1N AVDDB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XSBP[0] C1P 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XSBP[1] C1P 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XSBP[2] C1P 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XSBN[0] C1N 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XSBN[1] C1N 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XSBN[2] C1N 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
VSIP C1P INP 0
VSIN C1N INN 0

XDUT AVDD 0 INP INN OUTP OUTN IBIAS D0 D1 SETTLE EN ENB vga_gain_cell_n

* CELL 3 AT A = 1 AS THE LOAD
* Its outputs run into the string ends' common mode.
VSOP LP OUTP 0
VSON LN OUTN 0
VOCM OCM 0 {vdd/2}
XLOAD AVDDB 0 LP LN OCM OCM IBL 0 0 0 AVDDB 0 vga_gain_cell_p

.control
set num_threads=1

* UPSTREAM CURRENT AT THIS CORNER'S BIAS
op
let upstream = 2.1*abs(i(VIBM))
alterparam idc = $&upstream

* PER GAIN SETTING
foreach a 1 2 4
  if $a = 1
    alterparam d0 = 0
    alterparam d1 = 0
  end
  if $a = 2
    alterparam d0 = 1
    alterparam d1 = 0
  end
  if $a = 4
    alterparam d0 = 1
    alterparam d1 = 1
  end
  reset
  ac lin 1 10meg 10meg
  let g2 = mag((i(VSOP) - i(VSON))/(i(VSIP) - i(VSIN)))
  echo "cell2_a$a = $&g2"
  destroy all
end
.endc
.end
