vga_gain_cell_p block testbench, one PMOS cell into a stand-in of the NMOS cell's diode input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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

* BIAS GENERATOR COPY
IBR BR 0 50u
XQB0 BR BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XQB1 IBIAS BR AVDDB AVDDB sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* UPSTREAM SINKS
* Ideal sinks behind the output impedance of the input stage's M2 (noiseless, so that the
* noise figure is the cell's own). derr adds an upstream DC error to both sides.
IINP SP 0 dc {idc} ac 1 sin({idc} {mod*idc} 5meg {tsig})
IINN SN 0 dc {idc} ac 1 180 sin({idc} {-mod*idc} 5meg {tsig})
IERP SP 0 pwl(0 0 200n 0 202n {derr})
IERN SN 0 pwl(0 0 200n 0 202n {derr})
VRS RS 0 1.0
RSP SP RS 300k noisy=0
RSN SN RS 300k noisy=0
CSP SP 0 0.1p
CSN SN 0 0.1p
VSIP INP SP 0
VSIN INN SN 0

XDUT AVDD 0 INP INN OUTP OUTN IBIAS D0 D1 SETTLE TRST EN ENB vga_gain_cell_p

* NEXT STAGE: NMOS CELL DIODE INPUT
* Diode and cascode as in the NMOS cell, with its four unit gates on the node.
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
  let idio = i(vsop)
  let iin = i(vsip)
  let idd = -i(vdd)
  echo "idiode_a$a = $&idio"
  echo "iinput_a$a = $&iin"
  echo "idd_a$a = $&idd"
  echo "headroom case quiescent a$a"
  show m : vds vdsat id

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

  * output current noise at 5 MHz, referred to the input through R_in/2
  noise v(ho, ho2) iinp lin 1 5meg 5meg 1
  let on = onoise_spectrum
  let vin_nv = on/$a*2e3*1e9
  let on_pa = on*1e12
  echo "inoise_out_a{$a}_pa = $&on_pa"
  echo "vnoise_in_a{$a}_nv = $&vin_nv"
  setplot const
  destroy all

  * signal extremes: the 2.25th and 2.75th period of the tone
  alterparam sethi = 1
  reset
  tran 0.2n 600n
  echo "headroom case positive a$a"
  show m : vds vdsat id
  tran 0.2n 700n
  echo "headroom case negative a$a"
  show m : vds vdsat id

  * HD3 in steady state
  tran 0.05n 1350n 0 0.05n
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
echo "HD3 window 550 to 1350 ns: SETTLE fell at 100 ns and the tone started at 150 ns"
echo "gain_err_db = $&worst_err"
echo "hd3_dbc = $&worst_hd3"

* DC LOOP, A = 1
* PD until 20 ns, SETTLE high to 460 ns, 10 uA of upstream DC error at 200 ns.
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
meas tran ipre find il at=195n
meas tran ifin find il at=450n
let dev = abs(il - ifin)
meas tran tset when dev=0.5u cross=last from=202n to=450n
meas tran ilate find il at=1000n
let settle_ns = (tset - 200n)*1e9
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
