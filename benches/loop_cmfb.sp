output common-mode feedback loop phase margin, whole core at codes 0 and 40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include core_levels.sp

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
rlnap lcm vinp 100
rlnan lcm vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

* PROBE CURRENT
* Injected into VOCM, the CMFB amplifier's reference input. It carries no DC, so the loop
* stays closed at its true operating point.
iprobe 0 xdut.xout.vocm dc 0 ac 1u

.control
set num_threads=1
save v(avdd) v(xdut.xout.vcm) v(xdut.xout.vocm)
set pm_worst = 360
set fu_worst = 0

foreach code 0 40
  alterparam code = $code
  reset

  * OPERATING POINT
  op
  let cm_err = (v(xdut.xout.vcm) - v(avdd)/2)*1000
  echo "string_cm_err_mv_code$code = $&cm_err"

  * RETURN RATIO
  * The string centre is the amplifier's other input, so the signal returned over the
  * amplifier's differential input is the loop gain.
  ac dec 40 1k 10g
  let loop = v(xdut.xout.vcm)/(v(xdut.xout.vocm) - v(xdut.xout.vcm))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_mag=1 fall=last
  meas ac phase_unity find loop_phase at=f_unity
  meas ac gain_low find loop_mag at=1k
  let pm = 180 + phase_unity
  let fu = f_unity/1e6
  let gain = 20*log10(gain_low)
  echo "pm_deg_code$code = $&pm"
  echo "f_unity_mhz_code$code = $&fu"
  echo "loop_gain_db_code$code = $&gain"
  let before = $pm_worst
  if pm < before
    set pm_worst = "$&pm"
    set fu_worst = "$&fu"
  end
end
let pm_deg = $pm_worst
let f_unity_mhz = $fu_worst
print pm_deg f_unity_mhz
.endc
.end
