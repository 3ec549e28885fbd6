dulcet-echo at one code: gain, flatness and noise of the core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40

* SUPPLY, REFERENCE AND CONTROL LEVELS
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k
.include ../benches/core_levels.sp

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
vsig lp lcm dc 0 ac 1
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xcore vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1

* GAIN AND FLATNESS
ac lin 27 2meg 15meg
let gain = db(v(voutp) - v(voutn)) - db(v(vinp) - v(vinn))
meas ac gain_db find gain at=10meg
meas ac gain_max max gain
meas ac gain_min min gain
let flat_db = gain_max - gain_min
print flat_db

* NOISE AT 5 MHZ, REFERRED TO THE PINS
ac lin 1 5meg 5meg
let g = mag(v(voutp) - v(voutn))/mag(v(vinp) - v(vinn))
set g = "$&g"
noise v(voutp, voutn) vsig lin 1 5meg 5meg 1
let vn_total_nv = onoise_spectrum/$g*1e9
let vn_source_nv = sqrt(onoise_rlnap^2 + onoise_rlnan^2)/$g*1e9
let vn_nv = sqrt(vn_total_nv^2 - vn_source_nv^2)
print vn_nv
.endc
.end
