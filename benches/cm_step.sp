input stage response to a 10 mV common-mode step at the input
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

* LNA, 100 OHM PER SIDE, COMMON-MODE STEP AT 100 NS
vcm lcm 0 pulse(0.9 0.91 100n 1n 1n 1 2)
rlnap lcm vinp 100
rlnan lcm vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1
option reltol=1e-5
save xdut.xin.va xdut.xin.vb voutp voutn
tran 0.1n 700n

* FORCED NODES, COMMON MODE
let step = 0.01
let forced = (v(xdut.xin.va) + v(xdut.xin.vb))/2
meas tran before avg forced from=60n to=100n
meas tran after avg forced from=650n to=700n
meas tran peak max forced from=100n to=700n
let rise = (forced - before)/(after - before)
let error = abs(rise - 1)
meas tran settled when error=0.01 cross=last
let cm_gain = (after - before)/step
let cm_settle_ns = (settled - 100n)*1e9
let cm_overshoot_pct = 100*(peak - after)/(after - before)
print cm_gain cm_settle_ns cm_overshoot_pct

* OUTPUT, DIFFERENTIAL AND COMMON MODE
let out_dm = v(voutp) - v(voutn)
let out_cm = (v(voutp) + v(voutn))/2
meas tran dm_before avg out_dm from=60n to=100n
meas tran cm_before avg out_cm from=60n to=100n
let dm_dev = abs(out_dm - dm_before)
let cm_dev = abs(out_cm - cm_before)
meas tran dm_peak max dm_dev from=100n to=700n
meas tran cm_peak max cm_dev from=100n to=700n
let out_dm_peak_mv = dm_peak*1e3
let out_cm_peak_mv = cm_peak*1e3
print out_dm_peak_mv out_cm_peak_mv
.endc
.end
