dulcet-echo gain from 1 to 100 MHz at codes 0, 20 and 40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_bias.spice
.include ../../build/xschem/vga_input.spice
.include ../../build/xschem/vga_gain_cell_p.spice
.include ../../build/xschem/vga_gain_cell_n.spice
.include ../../build/xschem/vga_output.spice
.include ../../spice/dulcet_echo.spice
.param vdd=1.8 code=0

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include ../core_levels.sp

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
set wr_singlescale
set wr_vecnames

* ONE SWEEP PER CODE
foreach code 0 20 40
  alterparam code = $code
  reset
  ac dec 20 1meg 100meg
  let gain_db = db(v(voutp) - v(voutn))
  wrdata gain_code{$code}.txt gain_db
  meas ac gain10_db find gain_db at=10meg
  echo "gain10_code$code = $&gain10_db"
end
.endc
.end
