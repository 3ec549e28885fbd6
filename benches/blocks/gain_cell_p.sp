vga_gain_cell_p block testbench, one PMOS cell into a stand-in of the NMOS cell's diode input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_gain_cell_p.spice

.param vdd=1.8
.param d0=0 d1=0 d0b=0 d1b=0 mod=0.6 en0=1 sethi=0
.param idc=105u tsig=150n tstep=20n

* SUPPLIES AND CONTROL
* D0 and D1 go from d0, d1 to d0b, d1b at tstep; SETTLE is high for 160 ns from tstep when sethi=1
VDD AVDD 0 {vdd}
VDDB AVDDB 0 {vdd}
VD0 D0S 0 pwl(0 {d0*vdd} {tstep} {d0*vdd} {tstep+0.2n} {d0b*vdd})
VD1 D1S 0 pwl(0 {d1*vdd} {tstep} {d1*vdd} {tstep+0.2n} {d1b*vdd})
VEN ENS 0 {en0*vdd}
VENB ENBS 0 {(1-en0)*vdd}
VSET SETS 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {sethi*vdd} {tstep+160n} {sethi*vdd} {tstep+160.2n} 0)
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
VRS RS 0 {1.0 + (1-en0)*(vdd-1.0)}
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

* OUTPUT CURRENT FOR .noise
HOP HO 0 VSOP 1
HON HO2 0 VSON 1

.control
set num_threads=1
set width=400
let worst_err = 0
let worst_hd3 = -200
let worst_dc = 0
let iout_a1 = 0
let iout_a2 = 0
let iout_a4 = 0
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
  let idio = i(vsop)
  let iin = i(vsip)
  let idd = -i(vdd)
  let dcerr = (idio - iin)/iin*100
  echo "idiode_a$a = $&idio"
  echo "iinput_a$a = $&iin"
  echo "idd_a$a = $&idd"
  echo "dc_err_a{$a}_pct = $&dcerr"
  if abs(dcerr) > worst_dc
    let worst_dc = abs(dcerr)
  end
  let iout_a$a = idio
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
end
echo "HD3 window 550 to 1350 ns: the tone started at 150 ns from the settled operating point"
echo "gain_err_db = $&worst_err"
echo "hd3_dbc = $&worst_hd3"
echo "dc_err_pct = $&worst_dc"

* BANK AFTER A COARSE CHANGE
* DC input; A = 2 to 4 and A = 1 to 2 at 20 ns from the settled point, SETTLE high for 160 ns.
* The units follow in a few ns, so the output error is the bank error. The A = 1 point holds
* the mirror gate where the replicas' leakage leaves it, the worst start.
alterparam mod = 0
alterparam sethi = 1
foreach step 24 12
  if $step = 24
    alterparam d0 = 1
    alterparam d1 = 0
    alterparam d0b = 1
    alterparam d1b = 1
    let ifinal = iout_a4
    let ibank = 3*105u
  else
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d0b = 1
    alterparam d1b = 0
    let ifinal = iout_a2
    let ibank = 105u
  end
  reset
  tran 0.1n 1100n
  let il = i(vsop)
  meas tran ifall find il at=180n
  meas tran ilate find il at=1100n
  let fall_pct = (ifall - ifinal)/ifinal*100
  let late_pct = (ilate - ifinal)/ifinal*100
  let bank_fall_pct = (ifall - ifinal)/ibank*100
  let bank_late_pct = (ilate - ifinal)/ibank*100
  echo "out_err_fall_{$step}_pct = $&fall_pct"
  echo "out_err_late_{$step}_pct = $&late_pct"
  echo "bank_err_fall_{$step}_pct = $&bank_fall_pct"
  echo "bank_err_late_{$step}_pct = $&bank_late_pct"
  if abs(bank_fall_pct) > bank_worst
    let bank_worst = abs(bank_fall_pct)
  end
  setplot const
  destroy all
end
echo "bank_settle_err_pct = $&bank_worst"

* FILTER CORNER, A = 4
alterparam d1 = 1
alterparam d1b = 1
reset
ac dec 20 1k 10meg
let hf = db(v(xdut.bankp)/v(xdut.mirp))
meas ac fcorner when hf=-3 fall=1
let fc_khz = fcorner/1e3
echo "filter_corner_khz = $&fc_khz"
setplot const
destroy all

* POWER-DOWN
* The upstream sinks are off too, and RSP, RSN end at AVDD, as in the macro.
alterparam sethi = 0
alterparam en0 = 0
alterparam idc = 0
reset
op
let idd_pd = -i(vdd)*1e9
echo "idd_pd_na = $&idd_pd"
.endc
.end
