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

* DRIVE
.include macro_drive.sp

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
