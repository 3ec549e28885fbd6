vga_gain_cell_n current gain at 10 MHz, one NMOS cell between a stand-in of the PMOS cell's output stack and a PMOS cell as its load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_gain_cell_n.spice
.include ../../build/xschem/vga_gain_cell_p.spice

.param vdd=1.8
.param d0=0 d1=0 mod=0.6 derr=0 en0=1
.param idc=105u tsig=150n tsettle=100n sethi=0

* SUPPLIES AND CONTROL
VDD AVDD 0 {vdd}
VDDB AVDDB 0 {vdd}
VD0 D0S 0 {d0*vdd}
VD1 D1S 0 {d1*vdd}
VTRST TRSTS 0 0
* EN rises 20 ns in when en0=0, so the trim starts from its reset
VEN ENS 0 pwl(0 {en0*vdd} 20n {en0*vdd} 20.2n {vdd})
VENB ENBS 0 pwl(0 {(1-en0)*vdd} 20n {(1-en0)*vdd} 20.2n 0)
VSET SETS 0 pwl(0 {sethi*vdd} {tsettle} {sethi*vdd} {tsettle+0.2n} 0)
RD0 D0S D0 200
RD1 D1S D1 200
RTRST TRSTS TRST 200
REN ENS EN 200
RENB ENBS ENB 200
RSET SETS SETTLE 200

* BIAS GENERATOR COPIES
IBR BR 0 50u
XQB0 BR BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB1 IBIAS BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB2 IBL BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* CELL 1 STAND-IN AT A1 = 1
* Ideal sources (noiseless) feed the source of cell 1's output cascode, so the cell sees that
* cascode's drain and the drains of cell 1's three idle cascodes and three idle bank cascodes.
* derr adds an upstream DC error to both sides.
IINP AVDDB UP dc {idc} ac 1 sin({idc} {mod*idc} 5meg {tsig})
IINN AVDDB UN dc {idc} ac 1 180 sin({idc} {-mod*idc} 5meg {tsig})
IERP AVDDB UP pwl(0 0 250n 0 252n {derr})
IERN AVDDB UN pwl(0 0 250n 0 252n {derr})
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

XDUT AVDD 0 INP INN OUTP OUTN IBIAS D0 D1 SETTLE TRST EN ENB vga_gain_cell_n

* NEXT STAGE: PMOS CELL AT A = 1
* Its own loop is held at the trim centre, and its outputs run into the output stage's common mode.
VSOP LP OUTP 0
VSON LN OUTN 0
VOCM OCM 0 0.9
XLOAD AVDDB 0 LP LN OCM OCM IBL 0 0 0 AVDDB AVDDB 0 vga_gain_cell_p

.control
set num_threads=1
let worst_err = 0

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
  let gdb = db((i(vsop) - i(vson))/(i(vsip) - i(vsin)))
  let g10 = gdb
  let err = abs(g10 - 20*log10($a))
  if err > worst_err
    let worst_err = err
  end
  echo "gain_a{$a}_db = $&g10"
  destroy all
end
echo "gain_err_db = $&worst_err"
.endc
.end
