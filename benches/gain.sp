dulcet-echo gain at 10 MHz over codes 0 to 40, flatness at 40, input common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=0

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include core_levels.sp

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
set worst = 0
foreach code 0 10 20 30 40
  alterparam code = $code
  reset
  ac lin 1 10meg 10meg
  let gain = db(v(voutp) - v(voutn))
  let err = gain - $code
  let before = $worst
  echo "gain_code$code = $&gain"
  if abs(err) > abs(before)
    set worst = "$&err"
  end
end
let err_signed_db = $worst
let err_db = abs(err_signed_db)
print err_db err_signed_db

* FLATNESS AND INPUT COMMON MODE AT CODE 40
* The loop above leaves the control levels at code 40.
set flat_worst = 0
set triode_worst = 0
foreach cm 90 85 95
  alter vcm dc = $cm/100
  ac lin 27 2meg 15meg
  let gain = db(v(voutp) - v(voutn))
  let share = 100*mag(v(xdut.xin.ra) - v(xdut.xin.rb))/mag(v(xdut.xin.va) - v(xdut.xin.vb))
  meas ac gmax max gain
  meas ac gmin min gain
  meas ac g10 find gain at=10meg
  meas ac triode find share at=10meg
  let flat = gmax - gmin
  let err = g10 - 40
  let before = $flat_worst
  if flat > before
    set flat_worst = "$&flat"
  end
  let err_mag = abs(err)
  echo "err40_db_cm0$cm = $&err_mag"
  echo "err40_signed_db_cm0$cm = $&err"
  echo "triode_pct_cm0$cm = $&triode"
  let before = $triode_worst
  if triode > before
    set triode_worst = "$&triode"
  end
end
let flat_db = $flat_worst
let triode_pct = $triode_worst
print triode_pct
print flat_db
.endc
.end
