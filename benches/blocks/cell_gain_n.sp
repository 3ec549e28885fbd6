vga_gain_cell_n current gain at 10 MHz, one NMOS cell between stand-ins of the PMOS cell's output stack and of the next PMOS cell's input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_gain_cell_n.spice

.param vdd=1.8
.param d0=0 d1=0 mod=0.6
.param idc=105u tsig=150n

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

* BIAS GENERATOR COPIES
IBR BR 0 50u
XQB0 BR BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB1 IBIAS BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB2 IBL BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* CELL 1 STAND-IN AT A1 = 1
* Ideal sources (noiseless) feed the source of cell 1's output cascode, so the cell sees that
* cascode's drain and the drains of cell 1's three idle cascodes and three idle bank cascodes.
IINP AVDDB UP dc {idc} ac 1 sin({idc} {mod*idc} 5meg {tsig})
IINN AVDDB UN dc {idc} ac 1 180 sin({idc} {-mod*idc} 5meg {tsig})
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

* CELL 3 STAND-IN AT A = 1
* The PMOS cell's input: its cascoded diode with the 0.28 V level shift, and its fixed unit and
* cascode into the output stage's common mode. Kit devices of the same sizes, biased from IBL.
VSOP LP OUTP 0
VSON LN OUTN 0
VOCM OCM 0 0.9
XLNB[9] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[8] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[7] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[6] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[5] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[4] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[3] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[2] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[1] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNB[0] IBL IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNC[1] LVPB IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLNC[0] LVPB IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLPB[1] LVPB LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLPB[0] LVPB LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLDP LXP LP AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=10.8 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76 nrd=0.027 nrs=0.027
XLCDP LP LCGP LXP AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XLRP LCGP LP 0 sky130_fd_pr__res_high_po_0p35 L=28 mult=1 m=1
XLKP[1] LCGP IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLKP[0] LCGP IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLLP[1] LP LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLLP[0] LP LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLUP LYP LP AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=10.8 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76 nrd=0.027 nrs=0.027
XLCUP OCM LCGP LYP AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XLDN LXN LN AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=10.8 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76 nrd=0.027 nrs=0.027
XLCDN LN LCGN LXN AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XLRN LCGN LN 0 sky130_fd_pr__res_high_po_0p35 L=28 mult=1 m=1
XLKN[1] LCGN IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLKN[0] LCGN IBL 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLLN[1] LN LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLLN[0] LN LVPB AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLUN LYN LN AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=10.8 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76 nrd=0.027 nrs=0.027
XLCUN OCM LCGN LYN AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145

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
