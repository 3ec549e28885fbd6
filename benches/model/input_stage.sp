dulcet-echo model bench: input stage transconductance at 10 MHz into cell 1's diode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
VCM LCM 0 0.9
VDIF LP LCM dc 0 ac 0.5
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
* Diode unit and its cascode as in the input stage's own block bench; the cascode gate sits
* one Vsg below the diode's gate, as the cell's level shift puts it.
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

.control
set num_threads=1

* DIFFERENTIAL CURRENT OVER DIFFERENTIAL SOURCE VOLTAGE
ac lin 1 10meg 10meg
let gm = mag((i(VOP) - i(VON))/(v(LP) - v(LN)))*1e6
echo "gm_in_us = $&gm"
.endc
.end
