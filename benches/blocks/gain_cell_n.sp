vga_gain_cell_n block testbench, one NMOS cell between a stand-in of the PMOS cell's output stack and a PMOS cell as its load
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

* OUTPUT CURRENT FOR .noise
HOP HO 0 VSOP 1
HON HO2 0 VSON 1

.control
set num_threads=1
set width=400
let worst_err = 0
let worst_hd3 = -200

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
  alterparam mod = {0.6/$a}
  reset

  * operating point, loop settled
  op
  echo "headroom case quiescent a$a"
  show m : vds vdsat id
  let iload = i(vsop)
  let iin = i(vsip)
  let idd = -i(vdd)
  let vn2 = v(outp)
  let vn1 = v(inp)
  echo "iload_a$a = $&iload"
  echo "iinput_a$a = $&iin"
  echo "idd_a$a = $&idd"
  echo "vin_a$a = $&vn1"
  echo "vout_a$a = $&vn2"

  * current gain and input pole
  ac dec 40 1meg 10g
  let gd = (i(vsop) - i(vson))/(i(vsip) - i(vsin))
  let gdb = db(gd)
  meas ac g10 find gdb at=10meg
  let ref = gdb[0] - 3
  meas ac fp when gdb=ref fall=1
  let err = abs(g10 - 20*log10($a))
  if err > worst_err
    let worst_err = err
  end
  let fpm = fp/1e6
  echo "gain_a{$a}_db = $&g10"
  echo "pole_a{$a}_mhz = $&fpm"

  * output current noise at 5 MHz, both sides
  noise v(ho, ho2) iinp lin 1 5meg 5meg 1
  let on = onoise_spectrum
  let on_pa = on*1e12
  echo "inoise_out_a{$a}_pa = $&on_pa"
  setplot const
  destroy all

  * signal extremes: the 2.25th and 2.75th period of the tone
  alterparam sethi = 1
  reset
  foreach t 600 700
    tran 0.2n {$t}n
    if $t = 600
      echo "headroom case positive a$a"
    else
      echo "headroom case negative a$a"
    end
    show m : vds vdsat id
  end

  * HD3 in steady state
  tran 0.1n 1350n 0 0.1n
  let io = i(vsop) - i(vson)
  let w = 2*pi*5e6
  let c1 = io*cos(w*time)
  let s1 = io*sin(w*time)
  let c3 = io*cos(3*w*time)
  let s3 = io*sin(3*w*time)
  let c2 = io*cos(2*w*time)
  let s2 = io*sin(2*w*time)
  meas tran ac1 integ c1 from=550n to=1350n
  meas tran as1 integ s1 from=550n to=1350n
  meas tran ac2 integ c2 from=550n to=1350n
  meas tran as2 integ s2 from=550n to=1350n
  meas tran ac3 integ c3 from=550n to=1350n
  meas tran as3 integ s3 from=550n to=1350n
  let h1 = sqrt(ac1^2 + as1^2)
  let h2 = sqrt(ac2^2 + as2^2)
  let h3 = sqrt(ac3^2 + as3^2)
  let hd3 = 20*log10(h3/h1)
  let hd2 = 20*log10(h2/h1)
  let pk = h1/400n
  let pk_ua = pk*1e6
  if hd3 > worst_hd3
    let worst_hd3 = hd3
  end
  echo "ipeak_a{$a}_ua = $&pk_ua"
  echo "hd3_a{$a}_dbc = $&hd3"
  echo "hd2_a{$a}_dbc = $&hd2"
  destroy all
  alterparam sethi = 0
end
echo "HD3 window 550 to 1350 ns: SETTLE fell at 100 ns, the tone started at 150 ns and the loop had settled"
echo "gain_err_db = $&worst_err"
echo "hd3_dbc = $&worst_hd3"

* DC LOOP, A = 1
* PD until 20 ns, SETTLE high to 460 ns as after a wake-up, 10 uA of upstream DC error at 250 ns.
alterparam d0 = 0
alterparam d1 = 0
alterparam mod = 0
alterparam derr = 10u
alterparam en0 = 0
alterparam tsettle = 460n
alterparam sethi = 1
reset
tran 0.1n 1000n
let il = i(vsop)
meas tran ipre find il at=245n
meas tran ifin find il at=455n
let dev = abs(il - ifin)
meas tran tset when dev=0.5u cross=last from=252n to=455n
meas tran ilate find il at=1000n
let settle_ns = (tset - 250n)*1e9
let shift_pct = abs(ilate - ipre)/105u*100
let diode_err_pct = abs(ilate - 105u)/105u*100
let ipre_ua = ipre*1e6
let ifin_ua = ifin*1e6
let ilate_ua = ilate*1e6
echo "iload_before_ua = $&ipre_ua"
echo "iload_settled_ua = $&ifin_ua"
echo "iload_after_ua = $&ilate_ua"
echo "settle_ns = $&settle_ns"
echo "dc_shift_pct = $&shift_pct"
echo "diode_err_pct = $&diode_err_pct"
.endc
.end
