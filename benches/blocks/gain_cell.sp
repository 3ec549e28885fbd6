vga_gain_cell block testbench, three cells in a chain into an output stage stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_gain_cell.spice

.param vdd=1.8
.param code0=1 code1=1 step=0 en=1 vin=0
.param ibr=50u iin=105u iload=105u

* SUPPLIES
VDD1 AVDD1 0 {vdd}
VDD2 AVDD2 0 {vdd}
VDD3 AVDD3 0 {vdd}
VDDB AVDDB 0 {vdd}
VEN EN 0 {en*vdd}
VENB ENB 0 {(1-en)*vdd}

* IBIAS MIRROR
IBR BR 0 {ibr*en}
XQB0 BR BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XQB1 IB1 BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XQB2 IB2 BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XQB3 IB3 BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* INPUT SINKS
IIN AVDDB GI {iin*en}
XQI0 GI GI 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
VSP GI SP dc {vin} ac 1m pulse(0 {vin} 10n 1n 1n 1 2)
VSN GI SN dc {-vin} ac 1m 180 pulse(0 {-vin} 10n 1n 1n 1 2)
RGP SP GP 10k
RGN SN GN 10k
XQIP DP GP 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
XQIN DN GN 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1

* CELL CODES
* Cell 1 steps from code0/code1 to all ones at 200 ns and back at 400 ns when step=1.
VC1D0 C1D0 RC1D0 pulse({code0*vdd} {max(code0,step)*vdd} 200n 0.2n 0.2n 200n 1)
VC1D1 C1D1 RC1D1 pulse({code1*vdd} {max(code1,step)*vdd} 200n 0.2n 0.2n 200n 1)
RC1D0 RC1D0 0 1k
RC1D1 RC1D1 0 1k
VC2D0 C2D0 0 {code0*vdd}
VC2D1 C2D1 0 {code1*vdd}
VC3D0 C3D0 0 {code0*vdd}
VC3D1 C3D1 0 {code1*vdd}

* CHAIN
* The zero-volt sources only measure the current between stages.
VA1P INP1 DP 0
VA1N INN1 DN 0
XC1 AVDD1 0 INP1 INN1 O1P O1N IB1 C1D0 C1D1 EN ENB vga_gain_cell
VA2P INP2 O1P 0
VA2N INN2 O1N 0
XC2 AVDD2 0 INP2 INN2 O2P O2N IB2 C2D0 C2D1 EN ENB vga_gain_cell
VA3P INP3 O2P 0
VA3N INN3 O2N 0
XC3 AVDD3 0 INP3 INN3 O3P O3N IB3 C3D0 C3D1 EN ENB vga_gain_cell
VA4P STP O3P 0
VA4N STN O3N 0

* OUTPUT STAGE STAND-IN
VCM CM 0 {vdd/2}
XRSP STP CM 0 sky130_fd_pr__res_high_po_5p73 L=61.4 mult=1
XRSN STN CM 0 sky130_fd_pr__res_high_po_5p73 L=61.4 mult=1
CLP STP 0 0.5p
CLN STN 0 0.5p
ILD LG 0 {iload*en}
XQL0 LG LG AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
VLC LC 0 {vdd-0.95}
XQLP LSP LG AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
XQLN LSN LG AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
XQCP STP LC LSP AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XQCN STN LC LSN AVDDB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save all

* DC AND AC PER CODE
foreach code 0 1 2
  if $code = 0
    alterparam code0=0
    alterparam code1=0
    set a = 1
  end
  if $code = 1
    alterparam code0=1
    alterparam code1=0
    set a = 2
  end
  if $code = 2
    alterparam code0=1
    alterparam code1=1
    set a = 4
  end
  reset
  op
  echo "idiode_c1_a$a = $&i(va1p)"
  echo "idiode_c2_a$a = $&i(va2p)"
  echo "idiode_c3_a$a = $&i(va3p)"
  echo "iload_a$a = $&i(va4p)"
  let idd1 = -i(vdd1)
  let idd2 = -i(vdd2)
  let idd3 = -i(vdd3)
  echo "idd_c1_a$a = $&idd1"
  echo "idd_c2_a$a = $&idd2"
  echo "idd_c3_a$a = $&idd3"
  ac dec 50 1meg 3g
  let i1 = i(va1p) - i(va1n)
  let i2 = i(va2p) - i(va2n)
  let i3 = i(va3p) - i(va3n)
  let i4 = i(va4p) - i(va4n)
  let g1 = -i2/i1
  let g2 = -i3/i2
  let g3 = -i4/i3
  let db1 = db(g1)
  let db2 = db(g2)
  let db3 = db(g3)
  meas ac gdb1 find db1 at=10meg
  meas ac gdb2 find db2 at=10meg
  meas ac gdb3 find db3 at=10meg
  meas ac lo1 find db1 at=2meg
  meas ac lo2 find db2 at=2meg
  meas ac lo3 find db3 at=2meg
  meas ac hi1 find db1 at=15meg
  meas ac hi2 find db2 at=15meg
  meas ac hi3 find db3 at=15meg
  let ref1 = db1[0] - 3
  let ref2 = db2[0] - 3
  let ref3 = db3[0] - 3
  meas ac p1 when db1=ref1 fall=1
  meas ac p2 when db2=ref2 fall=1
  meas ac p3 when db3=ref3 fall=1
  let e1 = gdb1 - 20*log10($a)
  let e2 = gdb2 - 20*log10($a)
  let e3 = gdb3 - 20*log10($a)
  let f1 = lo1 - hi1
  let f2 = lo2 - hi2
  let f3 = lo3 - hi3
  let p1m = p1/1e6
  let p2m = p2/1e6
  let p3m = p3/1e6
  echo "gain_c1_a$a = $&gdb1"
  echo "gain_c2_a$a = $&gdb2"
  echo "gain_c3_a$a = $&gdb3"
  echo "err_c1_a$a = $&e1"
  echo "err_c2_a$a = $&e2"
  echo "err_c3_a$a = $&e3"
  echo "flat_c1_a$a = $&f1"
  echo "flat_c2_a$a = $&f2"
  echo "flat_c3_a$a = $&f3"
  echo "pole_c1_a$a = $&p1m"
  echo "pole_c2_a$a = $&p2m"
  echo "pole_c3_a$a = $&p3m"
  destroy all
end

.endc
.end
