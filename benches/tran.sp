dulcet-echo HD3 and power at 5 MHz and 0.5 Vpp out, codes 0 and 40, with the sequencer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=0 fsig=5meg

* SUPPLIES, ONE PER LEAF
vbias avdd_bias 0 {vdd}
vin avdd_in 0 {vdd}
vg1 avdd_g1 0 {vdd}
vg2 avdd_g2 0 {vdd}
vg3 avdd_g3 0 {vdd}
vout avdd_out 0 {vdd}
vdvdd dvdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50

* PD FALLS AT 100 NS, GAIN SET AT 20 NS
vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pds pd 1k
vgain0 g0s 0 pwl(0 0 20n 0 21n {vdd*(floor(code/1)-2*floor(code/2))})
vgain1 g1s 0 pwl(0 0 20n 0 21n {vdd*(floor(code/2)-2*floor(code/4))})
vgain2 g2s 0 pwl(0 0 20n 0 21n {vdd*(floor(code/4)-2*floor(code/8))})
vgain3 g3s 0 pwl(0 0 20n 0 21n {vdd*(floor(code/8)-2*floor(code/16))})
vgain4 g4s 0 pwl(0 0 20n 0 21n {vdd*(floor(code/16)-2*floor(code/32))})
vgain5 g5s 0 pwl(0 0 20n 0 21n {vdd*floor(code/32)})
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
rg4 g4s g4 1k
rg5 g5s g5 1k

* LNA, 100 OHM PER SIDE, 0.5 VPP OUT AT THE NOMINAL GAIN
vcm lcm 0 0.9
vsig lp lcm sin(0 {0.125*10**(-code/20)} {fsig})
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready
+ avdd_bias avdd_in avdd_g1 avdd_g2 avdd_g3 avdd_out 0 dvdd 0 dulcet_echo_supplies

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(ready) v(avdd_bias) i(vbias) i(vin) i(vg1) i(vg2) i(vg3) i(vout) i(vdvdd)

* CODE 0
tran 0.2n 1.45u
wrdata tran0.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)

* CODE 40, WITH THE SUPPLY CURRENTS
alterparam code=40
reset
tran 0.2n 1.45u
wrdata tran40.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
meas tran t_ready when v(ready)=0.9 rise=1
let t_from = t_ready + 100n
let t_to = t_from + 600n
meas tran ibias avg i(vbias) from=t_from to=t_to
meas tran iin avg i(vin) from=t_from to=t_to
meas tran ig1 avg i(vg1) from=t_from to=t_to
meas tran ig2 avg i(vg2) from=t_from to=t_to
meas tran ig3 avg i(vg3) from=t_from to=t_to
meas tran iout avg i(vout) from=t_from to=t_to
meas tran ictrl avg i(vdvdd) from=t_from to=t_to
let idd_bias_ua = -ibias*1e6
let idd_input_ua = -iin*1e6
let idd_cell1_ua = -ig1*1e6
let idd_cell2_ua = -ig2*1e6
let idd_cell3_ua = -ig3*1e6
let idd_output_ua = -iout*1e6
let idd_ctrl_ua = -ictrl*1e6
let idd_ma = (idd_bias_ua + idd_input_ua + idd_cell1_ua + idd_cell2_ua + idd_cell3_ua + idd_output_ua + idd_ctrl_ua)/1e3
let p_mw = idd_ma*v(avdd_bias)[0]
print idd_bias_ua idd_input_ua idd_cell1_ua idd_cell2_ua idd_cell3_ua idd_output_ua idd_ctrl_ua idd_ma p_mw
.endc
.end
