dulcet-echo at one code: gain, flatness and noise of the core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40 fsig=5meg

* GAIN LAW
* The sequencer's decode, for the static control levels of the small-signal runs.
.param coarse={min(6, floor(code/6))} fine={code - 6*coarse}
.param s3={min(coarse, 2)} s2={min(max(coarse - 2, 0), 2)} s1={max(coarse - 4, 0)}

* SUPPLIES AND CONTROL LEVELS
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k
ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vfast fast 0 0
vc1_0 c1_0 0 {vdd*min(s1, 1)}
vc1_1 c1_1 0 {vdd*floor(s1/2)}
vc2_0 c2_0 0 {vdd*min(s2, 1)}
vc2_1 c2_1 0 {vdd*floor(s2/2)}
vc3_0 c3_0 0 {vdd*min(s3, 1)}
vc3_1 c3_1 0 {vdd*floor(s3/2)}
vtap0 tap0 0 {vdd*(1 - min(abs(fine - 0), 1))}
vtap1 tap1 0 {vdd*(1 - min(abs(fine - 1), 1))}
vtap2 tap2 0 {vdd*(1 - min(abs(fine - 2), 1))}
vtap3 tap3 0 {vdd*(1 - min(abs(fine - 3), 1))}
vtap4 tap4 0 {vdd*(1 - min(abs(fine - 4), 1))}
vtap5 tap5 0 {vdd*(1 - min(abs(fine - 5), 1))}

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
vsig lp lcm dc 0 ac 1
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xcore vinp vinn voutp voutn vref en enb clamp fast c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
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
