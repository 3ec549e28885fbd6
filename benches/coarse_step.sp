dulcet-echo output DC after wake-up and after a coarse gain step, 2 MHz echo at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 fsig=2meg

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50

* PD FALLS AT 100 NS; GAIN 35 FROM 20 NS, 36 FROM 1.3 US
* 35 = 100011 and 36 = 100100, so cell 1 goes from 6 to 12 dB.
vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pds pd 1k
vgain0 g0s 0 pwl(0 0 20n 0 21n {vdd} 1.3u {vdd} 1.301u 0)
vgain1 g1s 0 pwl(0 0 20n 0 21n {vdd} 1.3u {vdd} 1.301u 0)
vgain2 g2s 0 pwl(0 0 1.3u 0 1.301u {vdd})
vgain5 g5s 0 pwl(0 0 20n 0 21n {vdd})
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 0 g3 1k
rg4 0 g4 1k
rg5 g5s g5 1k

* LNA, 100 OHM PER SIDE, 0.5 VPP OUT AT CODE 35
vcm lcm 0 0.9
vsig lp lcm sin(0 {0.125*10**(-35/20)} {fsig})
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready avdd 0 dvdd 0 dulcet_echo

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(ready)
tran 0.2n 2.1u
meas tran t_ready when v(ready)=0.9 rise=1
let t_ready_ns = (t_ready - 100n)*1e9
print t_ready_ns
set wr_singlescale
set wr_vecnames
wrdata coarse_step.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
.endc
.end
