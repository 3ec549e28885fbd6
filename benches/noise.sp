dulcet-echo input-referred noise at +40 dB and 5 MHz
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

* GAIN FROM THE PINS
ac lin 1 5meg 5meg
let gain = mag(v(voutp) - v(voutn))/mag(v(vinp) - v(vinn))
let gain_db = db(gain)
set gain = "$&gain"
print gain_db

* NOISE AT THE OUTPUT, REFERRED TO THE PINS
noise v(voutp, voutn) vdiff lin 1 5meg 5meg 1
let vn_total_nv = onoise_spectrum/$gain*1e9
let vn_source_nv = sqrt(onoise_rlnap^2 + onoise_rlnan^2)/$gain*1e9
let vn_nv = sqrt(vn_total_nv^2 - vn_source_nv^2)
print vn_nv vn_total_nv vn_source_nv

* CONTRIBUTIONS
* Every device's parts at 5 MHz: thermal (id, or thermal for a resistor) and flicker (1overf).
* They are output-referred in V/rtHz; divide by the gain above to refer them to the pins.
print all
.endc
.end
