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

* LOOP PROBES, OPEN UNTIL THE MARGIN RUN
rfa xdut.xin.va nfa 1e12
vfa nfa 0 dc 0 ac 1
rfb xdut.xin.vb nfb 1e12
vfb nfb 0 dc 0 ac 1
rga xdut.xin.g1p nga 1e12
vga nga 0 dc 0
rgb xdut.xin.g1n ngb 1e12
vgb ngb 0 dc 0

.control
set num_threads=1

* RETURN RATIO
* The input stage's common-mode capacitors return to its input pins, so a drive at the pins
* also reaches the forced nodes outside the loop. The loop is therefore opened at the forced
* nodes: ideal sources hold them at their operating point and drive them, once with the OTA
* outputs free and once with them held as well. The extra current that the sources supply
* with the outputs free, over what the held network takes, is the return ratio.
alter vdiff acmag = 0
op
let va0 = v(xdut.xin.va)
let vb0 = v(xdut.xin.vb)
let g1p0 = v(xdut.xin.g1p)
let g1n0 = v(xdut.xin.g1n)
alter vfa dc = va0
alter vfb dc = vb0
alter vga dc = g1p0
alter vgb dc = g1n0
alter rfa = 1m
alter rfb = 1m
foreach mode dm cm
  strcmp differential $mode dm
  if $differential = 0
    alter vfb acphase = 180
  else
    alter vfb acphase = 0
  end
  alter rga = 1e12
  alter rgb = 1e12
  ac dec 50 100k 3G
  let ifree = i(vfa)
  set free = $curplot
  alter rga = 1m
  alter rgb = 1m
  ac dec 50 100k 3G
  let iheld = i(vfa)
  let loop = ({$free}.ifree - iheld)/iheld
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_first when loop_mag=1 fall=1
  meas ac f_last when loop_mag=1 fall=last
  meas ac phase_first find loop_phase at=f_first
  meas ac phase_last find loop_phase at=f_last
  meas ac gain_low find loop_mag at=100k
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
