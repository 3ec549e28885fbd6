dulcet-echo model bench: whole macro gain at 10 MHz, codes 0 to 40 in steps of 10
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/dulcet_echo.spice
.param code=0

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include $ROOT/benches/core_levels.sp

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
vdiff lp lcm dc 0 ac 0.5
ediff ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1

* GAIN OVER THE TESTED CODES
foreach code 0 10 20 30 40
  alterparam code = $code
  reset
  ac lin 1 10meg 10meg
  let gain = db(v(voutp) - v(voutn))
  echo "macro_gain_code$code = $&gain"
end

* INPUT-REFERRED NOISE AT CODE 40 AND 5 MHZ
* As in the macro's own noise bench, the LNA's resistors are taken out, so the density is the
* macro's alone. The loop above leaves the control levels at code 40.
ac lin 1 5meg 5meg
let gain5 = mag(v(voutp) - v(voutn))/mag(v(vinp) - v(vinn))
set gain5 = "$&gain5"
noise v(voutp, voutn) vdiff lin 1 5meg 5meg 1
let total = onoise_spectrum/$gain5*1e9
let source = sqrt(onoise_rlnap^2 + onoise_rlnan^2)/$gain5*1e9
let noise_nv = sqrt(total^2 - source^2)
echo "noise_nv = $&noise_nv"

* OUTPUT OPERATING POINT AT CODE 40
op
let vocm = (v(voutp) + v(voutn))/2
let offset = (v(voutp) - v(voutn))*1000
echo "vocm_v = $&vocm"
echo "offset_mv = $&offset"
.endc
.end
