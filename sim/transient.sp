dulcet-echo at one code: 5 MHz transient with the sequencer, HD3 and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40 fsig=5meg

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CLOCK, PD AND GAIN
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50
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

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready avdd 0 dvdd 0 dulcet_echo

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(ready) v(avdd) i(vavdd) i(vdvdd)
tran 0.2n 1.45u
meas tran t_ready when v(ready)=0.9 rise=1
let t_from = t_ready + 100n
let t_to = t_from + 600n
meas tran ia avg i(vavdd) from=t_from to=t_to
meas tran id avg i(vdvdd) from=t_from to=t_to
let p_mw = -(ia + id)*v(avdd)[0]*1e3
print p_mw
set wr_singlescale
set wr_vecnames
wrdata transient.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
.endc
.end
