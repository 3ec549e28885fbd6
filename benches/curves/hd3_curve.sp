dulcet-echo HD3 at 5 MHz and 0.5 Vpp out, codes 0 to 40 in steps of 10
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_bias.spice
.include ../../build/xschem/vga_input.spice
.include ../../build/xschem/vga_gain_cell_p.spice
.include ../../build/xschem/vga_gain_cell_n.spice
.include ../../build/xschem/vga_output.spice
.include ../../spice/dulcet_echo.spice
.param vdd=1.8 code=0 fsig=5meg

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include ../core_levels.sp

* LNA, 100 OHM PER SIDE, 0.5 VPP OUT AT THE NOMINAL GAIN
vcm lcm 0 0.9
vsig lp lcm sin(0 {0.125*10**(-code/20)} {fsig})
esig ln lcm lp lcm -1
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
save v(vinp) v(vinn) v(voutp) v(voutn)

* WINDOW
* As in the HD3 row's bench, the tone starts from the operating point and HD3 is read over
* four periods from 400 ns, before the slow loops can move.
foreach code 0 10 20 30 40
  alterparam code = $code
  reset
  tran 0.2n 1.2u
  wrdata hd3_code{$code}.txt v(vinp)-v(vinn) v(voutp)-v(voutn)
end
.endc
.end
