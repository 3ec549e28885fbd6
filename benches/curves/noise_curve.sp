dulcet-echo input-referred noise density from 1 to 50 MHz at +40 dB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vga_bias.spice
.include ../../build/xschem/vga_input.spice
.include ../../build/xschem/vga_gain_cell_p.spice
.include ../../build/xschem/vga_gain_cell_n.spice
.include ../../build/xschem/vga_output.spice
.include ../../spice/dulcet_echo.spice
.param vdd=1.8 code=40

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include ../core_levels.sp

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
vdiff lp lcm dc 0 ac 1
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

* GAIN FROM THE PINS
* The same 1 MHz grid as the noise sweep, so the two records line up point by point.
ac lin 50 1meg 50meg
let gain = mag(v(voutp) - v(voutn))/mag(v(vinp) - v(vinn))
wrdata noise_gain.txt gain
let gain5 = gain[4]
set gain5 = "$&gain5"

* NOISE AT THE OUTPUT
noise v(voutp, voutn) vdiff lin 50 1meg 50meg 1
* A sweep leaves the integrated noise as the current plot; its densities are in the one before.
setplot previous
let source = sqrt(onoise_rlnap^2 + onoise_rlnan^2)
wrdata noise_out.txt onoise_spectrum source

* 5 MHZ, AS IN THE NOISE ROW
let vn5_nv = sqrt(onoise_spectrum[4]^2 - source[4]^2)/$gain5*1e9
let f5_mhz = frequency[4]/1e6
print vn5_nv f5_mhz
.endc
.end
