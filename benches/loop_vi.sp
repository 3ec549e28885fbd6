input stage feedback amplifier loop, differential and common mode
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
vcm lcm 0 dc 0.9 ac 0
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
save xdut.xin.gp xdut.xin.gn xdut.xin.va xdut.xin.vb

* RETURN RATIO
* Each OTA has its forced node on one input and the gated VINP or VINN on the other, so
* the forced node over the OTA's own input difference is the loop gain, with the DC point
* untouched. The mode of the drive picks the differential or the common-mode loop.
foreach mode dm cm
  strcmp differential $mode dm
  if $differential = 0
    alter vdiff acmag = 0.5
    alter vcm acmag = 0
  else
    alter vdiff acmag = 0
    alter vcm acmag = 1
  end
  ac dec 50 10k 3G
  let sign = 1 - 2*($differential = 0)
  let forced = v(xdut.xin.va) + sign*v(xdut.xin.vb)
  let drive = v(xdut.xin.gp) + sign*v(xdut.xin.gn)
  let loop = forced/(drive - forced)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_first when loop_mag=1 fall=1
  meas ac f_last when loop_mag=1 fall=last
  meas ac phase_first find loop_phase at=f_first
  meas ac phase_last find loop_phase at=f_last
  meas ac gain_low find loop_mag at=10k
  let pm = min(180 + phase_first, 180 + phase_last)
  let f_mhz = f_first/1e6
  let gain_db = 20*log10(gain_low)
  echo "pm_{$mode}_deg = $&pm"
  echo "f_{$mode}_mhz = $&f_mhz"
  echo "gain_{$mode}_db = $&gain_db"
  set pm_$mode = "$&pm"
end
let pm_deg = min($pm_dm, $pm_cm)
print pm_deg
.endc
.end
