dulcet-echo HD3 and power at 5 MHz and 0.5 Vpp out, codes 0 and 40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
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

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include core_levels.sp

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
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd_bias avdd_in avdd_g1 avdd_g2 avdd_g3 avdd_out 0 dulcet_echo_core

* SEQUENCER AT THE SAME CODE
* It runs beside the core on its own supply, so its share of the power is counted with the
* clock running. The core's controls come from the static levels above.
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50
vcode0 q0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 q1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 q2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 q3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 q4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 q5 0 {vdd*floor(code/32)}
vpd pds 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpd pds pd 1k
xctrl s1_0 s1_1 s2_0 s2_1 s3_0 s3_1 sclamp clk sen senb sfast q0 q1 q2 q3 q4 q5 pd sready
+ ssettle stap0 stap1 stap2 stap3 stap4 stap5 dvdd 0 dulcet_ctrl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) i(vbias) i(vin) i(vg1) i(vg2) i(vg3) i(vout) i(vdvdd)

* WINDOW
* The run starts from the operating point, where the cells' DC loops and the output servo sit at
* their settled levels, and the tone starts at zero. HD3 is read from 400 ns, two periods in,
* after the fast poles have settled and before the slow loops can move.
echo "hd3 window: 4 periods from 400 ns, every slow loop at its operating point"

* CODE 0
tran 0.2n 1.2u
wrdata tran0.txt v(vinp)-v(vinn) v(voutp)-v(voutn)

* CODE 40, WITH THE SUPPLY CURRENTS
alterparam code=40
reset
tran 0.2n 1.2u
wrdata tran40.txt v(vinp)-v(vinn) v(voutp)-v(voutn)
meas tran ibias avg i(vbias) from=400n to=1.2u
meas tran iin avg i(vin) from=400n to=1.2u
meas tran ig1 avg i(vg1) from=400n to=1.2u
meas tran ig2 avg i(vg2) from=400n to=1.2u
meas tran ig3 avg i(vg3) from=400n to=1.2u
meas tran iout avg i(vout) from=400n to=1.2u
meas tran ictrl avg i(vdvdd) from=400n to=1.2u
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
