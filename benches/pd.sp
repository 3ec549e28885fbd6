dulcet-echo power-down current with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
* The sequencer as synthesised, each net with its estimated wire load; signoff puts the kit's cells as
* extracted from the kit's own layouts in place of the copies that this netlist carries.
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50

* PD HELD HIGH, GAIN 40 SET AT 20 NS
vpd pds 0 {vdd}
rpd pds pd 1k
vg3 g3s 0 pwl(0 0 20n 0 21n {vdd})
vg5 g5s 0 pwl(0 0 20n 0 21n {vdd})
rg0 0 g0 1k
rg1 0 g1 1k
rg2 0 g2 1k
rg3 g3s g3 1k
rg4 0 g4 1k
rg5 g5s g5 1k

* LNA AT ITS COMMON MODE
vcm lcm 0 0.9
vsig lp lcm sin(0 0.01 5meg)
esig ln lcm lp lcm -1
rlnap lp lpin 100
rlnan ln lnin 100
viinp lpin vinp 0
viinn lnin vinn 0

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready avdd 0 dvdd 0 dulcet_echo

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vref) v(voutp) v(voutn) i(viinp) i(viinn) v(ready)
tran 0.2n 400n

* AVERAGES OVER TEN CLOCK PERIODS, AFTER THE RESET HAS SETTLED
meas tran ia avg i(vavdd) from=200n to=400n
meas tran id avg i(vdvdd) from=200n to=400n
meas tran iref avg i(vref) from=200n to=400n
let vout = v(voutp)
let vout2 = v(voutn)
let iin = abs(i(viinp))
let iin2 = abs(i(viinn))
meas tran vop max vout from=200n to=400n
meas tran von max vout2 from=200n to=400n
meas tran iinp max iin from=200n to=400n
meas tran iinn max iin2 from=200n to=400n
meas tran vready max v(ready) from=200n to=400n
let idd_analog_ua = -ia*1e6
let idd_digital_ua = -id*1e6
let idd_ua = idd_analog_ua + idd_digital_ua
let iref_na = abs(iref)*1e9
let vout_pd_mv = vop*1e3
if von > vop
  let vout_pd_mv = von*1e3
end
let iin_pd_na = iinp*1e9
if iinn > iinp
  let iin_pd_na = iinn*1e9
end
let ready_pd_mv = vready*1e3
print idd_ua idd_analog_ua idd_digital_ua iref_na vout_pd_mv iin_pd_na ready_pd_mv
.endc
.end
