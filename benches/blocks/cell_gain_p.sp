vga_gain_cell_p current gain at 10 MHz, one PMOS cell into a stand-in of the NMOS cell's diode input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_gain_cell_p.spice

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

* BIAS GENERATOR COPY
IBR BR 0 50u
XQB0 BR BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB1 IBIAS BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* UPSTREAM SINKS
* Ideal sinks behind the output impedance of the input stage's M2 (noiseless, so that the
* noise figure is the cell's own).
IINP SP 0 dc {idc} ac 1 sin({idc} {mod*idc} 5meg {tsig})
IINN SN 0 dc {idc} ac 1 180 sin({idc} {-mod*idc} 5meg {tsig})
VRS RS 0 1.0
RSP SP RS 300k noisy=0
RSN SN RS 300k noisy=0
CSP SP 0 0.1p
CSN SN 0 0.1p
VSIP INP SP 0
VSIN INN SN 0

XDUT AVDD 0 INP INN OUTP OUTN IBIAS D0 D1 SETTLE EN ENB vga_gain_cell_p

* NEXT STAGE: NMOS CELL DIODE INPUT
* The NMOS cell's cascoded diode, with four unit gates on the node.
VSOP OUTP LP 0
VSON OUTN LN 0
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
