* vga_output block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_output.spice

.param vdd=1.8
.param t0=0 t1=0 t2=0 t3=0 t4=1 t5=0
.param fast=0 clamp=0 en=1
.param icm=0 ioff=0 iamp=0 wake=0
.param ibias=50u

* SUPPLIES AND CONTROLS
vdda avdd 0 {vdd}
vddb vddb 0 {vdd}
vss avss 0 0
ven en 0 pwl(0 {vdd*en*(1-wake)} 50n {vdd*en*(1-wake)} 51n {vdd*en})
venb enb 0 pwl(0 {vdd*(1-en*(1-wake))} 50n {vdd*(1-en*(1-wake))} 51n {vdd*(1-en)})
vclamp clamp 0 pwl(0 {vdd*max(clamp,wake)} 650n {vdd*max(clamp,wake)} 651n {vdd*clamp})
vfast fast 0 pwl(0 {vdd*max(fast,wake)} 650n {vdd*max(fast,wake)} 651n {vdd*fast})
vt0 tap0 0 {vdd*t0}
vt1 tap1 0 {vdd*t1}
vt2 tap2 0 {vdd*t2}
vt3 tap3 0 {vdd*t3}
vt4 tap4 0 {vdd*t4}
vt5 tap5 0 {vdd*t5}
ibias vddb ibias pwl(0 {ibias*en*(1-wake)} 50n {ibias*en*(1-wake)} 150n {ibias*en})

* GAIN CELL 3 STAND-IN
.subckt cell_out out vddb avss isink=210u isource=105u
xsd nd nd avss avss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xs  ns nd avss avss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xsc out ncas ns avss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vncas ncas avss 1.1
isd vddb nd {isink}
xpd pd pd vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xp  ps pd vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xpc out pcas ps vddb sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
vpcas vddb pcas 1.1
ipd pd avss {isource}
.ends

* code 0: the cell sources 105 uA and sinks 210 uA per side
xcp inp vddb avss cell_out isink={210u+icm+ioff/2} isource=105u
xcn inn vddb avss cell_out isink={210u+icm-ioff/2} isource=105u
isig inn inp dc 0 ac 1 sin(0 {iamp} 5meg)

* DEVICE UNDER TEST
xdut avdd avss inp inn voutp voutn ibias tap0 tap1 tap2 tap3 tap4 tap5 clamp fast en enb vga_output
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* unit resistor for the tap law
xunit runit 0 0 sky130_fd_pr__res_high_po_5p73 L=0.92 mult=1 m=1
vunit runit 0 0.1

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT AND SUPPLY
op
let half = v(avdd)/2
let idd = -i(vdda)*1e6
let extra = idd - 210
let vout_cm_mv = ((v(voutp) + v(voutn))/2 - half)*1000
let vcm_mv = (v(xdut.vcm) - half)*1000
setplot const
let runit = op1.i(vunit)
let runit = 0.1/abs(runit)
let worst = 0
echo "idd_ua = $&op1.idd"
echo "extra_ua = $&op1.extra"
echo "out_cm_err_mv = $&op1.vout_cm_mv"
echo "string_cm_err_mv = $&op1.vcm_mv"

* CMFB RANGE
alterparam icm=-52.5u
reset
op
let cm_low = (v(xdut.vcm) - v(avdd)/2)*1000
echo "cm_err_low_mv = $&cm_low"
alterparam icm=52.5u
reset
op
let cm_high = (v(xdut.vcm) - v(avdd)/2)*1000
echo "cm_err_high_mv = $&cm_high"
alterparam icm=0

* TRANSIMPEDANCE PER TAP
foreach tap 0 1 2 3 4 5
  alterparam t0 = 0
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  alterparam t4 = 0
  alterparam t5 = 0
  alterparam t$tap = 1
  reset
  ac dec 40 100k 1g
  let zd = mag(v(voutp) - v(voutn))
  meas ac z10 find zd at=10e6
  meas ac z1 find zd at=1e6
  let zlim = z1/sqrt(2)
  meas ac fp when zd=zlim fall=1
  let rtap = 32*const.runit*10^(($tap - 0.06)/20)
  let zerr = 20*log10(z10/rtap)
  let pole = fp/1e6
  echo "zt$tap""_ohm = $&z10"
  echo "zt$tap""_err_db = $&zerr"
  echo "pole$tap""_mhz = $&pole"
  if abs(zerr) > const.worst
    let const.worst = abs(zerr)
  end
end
echo "pole_mhz = $&pole"
echo "zt_err_worst_db = $&const.worst"

* SERVO CORNERS AT TAP 4
alterparam t5 = 0
alterparam t4 = 1
reset
ac dec 40 100 100meg
let zd = mag(v(voutp) - v(voutn))
meas ac zmid find zd at=2e6
let zlim = zmid/sqrt(2)
meas ac fslow when zd=zlim rise=1
alterparam fast = 1
reset
ac dec 40 100 100meg
let zd = mag(v(voutp) - v(voutn))
meas ac ffast when zd=zlim rise=1
let slow_khz = fslow/1e3
let fast_mhz = ffast/1e6
echo "servo_slow_khz = $&slow_khz"
echo "servo_fast_mhz = $&fast_mhz"
alterparam fast = 0

* HD3 AT 5 MHZ, 0.5 VPP DIFFERENTIAL, TAPS 4 AND 0
foreach tap 4 0
  alterparam t0 = 0
  alterparam t4 = 0
  alterparam t$tap = 1
  let amp = 0.25/(32*const.runit*10^(($tap - 0.06)/20))
  alterparam iamp = $&amp
  reset
  tran 0.25n 2.6u 0.6u 0.25n
  linearize v(voutp) v(voutn)
  let outd = v(voutp) - v(voutn)
  fft outd
  let hd3 = 20*log10(mag(outd[30])/mag(outd[10]))
  echo "hd3_tap$tap""_dbc = $&hd3"
end
alterparam iamp = 0
alterparam t0 = 0
alterparam t4 = 1

* WAKE WITH 20 UA DIFFERENTIAL OFFSET
alterparam ioff = 20u
alterparam wake = 1
reset
save v(voutp) v(voutn) v(xdut.vocm)
tran 1n 3u 0 1n
let outd = v(voutp) - v(voutn)
let clampd = v(voutp) - v(xdut.vocm)
meas tran off1 avg outd from=0.8u to=1.0u
meas tran off3 avg outd from=2.8u to=3.0u
meas tran pd_out max v(voutp) from=10n to=45n
meas tran clamp_dev max clampd from=500n to=640n
let off_after_fast = abs(off1)*1000
let off_late = abs(off3)*1000
let pd_out_mv = pd_out*1000
let clamp_mv = abs(clamp_dev)*1000
echo "servo_offset_mv = $&off_after_fast"
echo "servo_offset_3us_mv = $&off_late"
echo "clamp_err_mv = $&clamp_mv"
echo "pd_vout_mv = $&pd_out_mv"

* POWER-DOWN CURRENT
alterparam wake = 0
alterparam ioff = 0
alterparam en = 0
reset
op
let pd_ua = -i(vdda)*1e6
echo "pd_ua = $&pd_ua"
.endc
.end
