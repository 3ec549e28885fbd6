dulcet-echo model bench: PMOS cell current gain at 10 MHz as cell 1 and as cell 3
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
VTAP TAPS 0 {vdd}
RD0 D0S D0 200
RD1 D1S D1 200
REN ENS EN 200
RENB ENBS ENB 200
RSET SETS SETTLE 200
RTAP TAPS TAPON 200

* BIAS GENERATOR
* The macro's own, so every block runs on the bias currents of this corner.
* The input stage's own copy runs into a diode through VIBM. Upstream blocks deliver 2.1 times
* it (M5 of the input stage), so the bench's upstream sources follow it at every corner.
VREF REFS 0 1.2
RREF REFS VREF 1k
XBIAS AVDDB 0 VREF EN ENB IBI IB1 IB2 IB3 IBO vga_bias
VIBM IBI IBIM 0
XDIBI IBIM IBIM 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XDIB2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

* UPSTREAM SINKS
* Ideal sinks behind the output impedance of an upstream cascode, as in the PMOS cell's own gain bench.
VRS RS 0 1.0
IIN1P SP1 0 dc {idc} ac 0.5
IIN1N SN1 0 dc {idc} ac 0.5 180
RS1P SP1 RS 300k
RS1N SN1 RS 300k
CS1P SP1 0 0.1p
CS1N SN1 0 0.1p
VSI1P INP1 SP1 0
VSI1N INN1 SN1 0
IIN3P SP3 0 dc {idc} ac 0.5
IIN3N SN3 0 dc {idc} ac 0.5 180
RS3P SP3 RS 300k
RS3N SN3 RS 300k
CS3P SP3 0 0.1p
CS3N SN3 0 0.1p
VSI3P INP3 SP3 0
VSI3N INN3 SN3 0

* CELL 1, INTO CELL 2'S DIODE
XDUT1 AVDD 0 INP1 INN1 OUTP1 OUTN1 IB1 D0 D1 SETTLE EN ENB vga_gain_cell_p

VSO1P OUTP1 LP 0
VSO1N OUTN1 LN 0
IVB AVDDB VBL 10u
XQV VBL VBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
VUD UD 0 0.35
XLDP YLP LP 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLCP LP VBL YLP 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.0145 nrs=0.0145
XLUP[0] UD LP 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUP[1] UD LP 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUP[2] UD LP 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUP[3] UD LP 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLDN YLN LN 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLCN LN VBL YLN 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.0145 nrs=0.0145
XLUN[0] UD LN 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUN[1] UD LN 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUN[2] UD LN 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021
XLUN[3] UD LN 0 0 sky130_fd_pr__nfet_01v8 L=0.7 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.021 nrs=0.021

* CELL 3, INTO THE OUTPUT STAGE
* The string ends are no virtual ground: the output stage's loads and string take a share of
* cell 3's current beside the cell's own output capacitance, so the real stage is the load, on
* tap 4 (code 40).
XDUT3 AVDD 0 INP3 INN3 OUTP3 OUTN3 IB3 D0 D1 SETTLE EN ENB vga_gain_cell_p
VSO3P OUTP3 ENDP 0
VSO3N OUTN3 ENDN 0
XOUT AVDDB 0 ENDP ENDN VOUTP VOUTN IBO 0 0 0 0 TAPON 0 0 0 EN ENB vga_output
CLOADP VOUTP 0 0.5p
CLOADN VOUTN 0 0.5p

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
  let g1 = mag((i(VSO1P) - i(VSO1N))/(i(VSI1P) - i(VSI1N)))
  let g3 = mag((i(VSO3P) - i(VSO3N))/(i(VSI3P) - i(VSI3N)))
  echo "cell1_a$a = $&g1"
  echo "cell3_a$a = $&g3"
  destroy all
end
.endc
.end
