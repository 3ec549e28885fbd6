vga_gain_cell_n block testbench, one NMOS cell between stand-ins of the PMOS cell's output stack and of the next PMOS cell's input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_gain_cell_n.spice

.param vdd=1.8
.param d0=0 d1=0 d0b=0 d1b=0 mod=0.6 sethi=0
.param idc=105u tsig=150n tstep=20n

* SUPPLIES AND CONTROL
* D0 and D1 go from d0, d1 to d0b, d1b at tstep; SETTLE is high for 160 ns from tstep when sethi=1
VDD AVDD 0 {vdd}
VDDB AVDDB 0 {vdd}
VD0 D0S 0 pwl(0 {d0*vdd} {tstep} {d0*vdd} {tstep+0.2n} {d0b*vdd})
VD1 D1S 0 pwl(0 {d1*vdd} {tstep} {d1*vdd} {tstep+0.2n} {d1b*vdd})
VEN ENS 0 {vdd}
VENB ENBS 0 0
VSET SETS 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {sethi*vdd} {tstep+160n} {sethi*vdd} {tstep+160.2n} 0)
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

* OUTPUT CURRENT FOR .noise
HOP HO 0 VSOP 1
HON HO2 0 VSON 1

.control
set num_threads=1
set width=400
let worst_err = 0
let worst_hd3 = -200
let iload_a1 = 0
let iload_a2 = 0
let iload_a4 = 0
let ifinal = 0
let ibank = 0
let bank_worst = 0

* PER GAIN SETTING
foreach a 1 2 4
  if $a = 1
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d0b = 0
    alterparam d1b = 0
  end
  if $a = 2
    alterparam d0 = 1
    alterparam d1 = 0
    alterparam d0b = 1
    alterparam d1b = 0
  end
  if $a = 4
    alterparam d0 = 1
    alterparam d1 = 1
    alterparam d0b = 1
    alterparam d1b = 1
  end
  alterparam mod = {0.6/$a}
  reset

  * operating point, bank settled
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
  let dcerr = (iload - iin)/iin*100
  echo "dc_err_a{$a}_pct = $&dcerr"
  let iload_a$a = iload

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
end
echo "HD3 window 550 to 1350 ns: the tone started at 150 ns from the settled operating point"
echo "gain_err_db = $&worst_err"
echo "hd3_dbc = $&worst_hd3"

* BANK AFTER A COARSE CHANGE
* DC input; A = 2 to 4 and A = 1 to 2 at 20 ns from the settled point, SETTLE high for 160 ns.
* The units follow in a few ns, so the output error is the bank error.
alterparam mod = 0
alterparam sethi = 1
foreach step 24 12
  if $step = 24
    alterparam d0 = 1
    alterparam d1 = 0
    alterparam d0b = 1
    alterparam d1b = 1
    let ifinal = iload_a4
    let ibank = 3*105u
  else
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d0b = 1
    alterparam d1b = 0
    let ifinal = iload_a2
    let ibank = 105u
  end
  reset
  tran 0.1n 1100n
  let il = i(vsop)
  meas tran ifall find il at=180n
  meas tran ikick find il at=160n
  meas tran ilate find il at=1100n
  let kick_pct = (ikick - ifinal)/ibank*100
  let fall_pct = (ifall - ifinal)/ibank*100
  let late_pct = (ilate - ifinal)/ibank*100
  let fall_out_pct = (ifall - ifinal)/ifinal*100
  echo "bank_err_fall_{$step}_pct = $&fall_pct"
  echo "bank_err_kick_{$step}_pct = $&kick_pct"
  echo "bank_err_late_{$step}_pct = $&late_pct"
  echo "out_err_fall_{$step}_pct = $&fall_out_pct"
  if abs(fall_pct) > bank_worst
    let bank_worst = abs(fall_pct)
  end
  setplot const
  destroy all
end
echo "bank_settle_err_pct = $&bank_worst"
.endc
.end
