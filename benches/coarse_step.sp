dulcet-echo output DC and gain across a coarse gain step, 2 MHz echo at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 fsig=2meg step=1 tstop=2.4u
.csparam stop={tstop}

* STEPS
* Step 1 is 35 to 36 dB (cell 1 from 6 to 12 dB), step 2 is 17 to 18 dB (cell 2 from 0 to 6 dB),
* step 3 is 5 to 6 dB (cell 3 from 0 to 6 dB), step 4 is 29 to 30 dB (cell 1 from 0 to 6 dB). The
* code changes at 1.3 us. The gain is read over the period before the change and over the period
* that ends 1.1 us after it.
.param stepno={step}
.param from={stepno == 1 ? 35 : stepno == 2 ? 17 : stepno == 3 ? 5 : 29} to={from + 1}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50

* PD FALLS AT 100 NS, GAIN SET AT 20 NS AND STEPPED AT 1.3 US
vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pds pd 1k
vgain0 g0s 0 pwl(0 0 20n 0 21n {vdd*(floor(from/1)-2*floor(from/2))} 1.3u {vdd*(floor(from/1)-2*floor(from/2))} 1.301u {vdd*(floor(to/1)-2*floor(to/2))})
vgain1 g1s 0 pwl(0 0 20n 0 21n {vdd*(floor(from/2)-2*floor(from/4))} 1.3u {vdd*(floor(from/2)-2*floor(from/4))} 1.301u {vdd*(floor(to/2)-2*floor(to/4))})
vgain2 g2s 0 pwl(0 0 20n 0 21n {vdd*(floor(from/4)-2*floor(from/8))} 1.3u {vdd*(floor(from/4)-2*floor(from/8))} 1.301u {vdd*(floor(to/4)-2*floor(to/8))})
vgain3 g3s 0 pwl(0 0 20n 0 21n {vdd*(floor(from/8)-2*floor(from/16))} 1.3u {vdd*(floor(from/8)-2*floor(from/16))} 1.301u {vdd*(floor(to/8)-2*floor(to/16))})
vgain4 g4s 0 pwl(0 0 20n 0 21n {vdd*(floor(from/16)-2*floor(from/32))} 1.3u {vdd*(floor(from/16)-2*floor(from/32))} 1.301u {vdd*(floor(to/16)-2*floor(to/32))})
vgain5 g5s 0 pwl(0 0 20n 0 21n {vdd*floor(from/32)} 1.3u {vdd*floor(from/32)} 1.301u {vdd*floor(to/32)})
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
rg4 g4s g4 1k
rg5 g5s g5 1k

* LNA, 100 OHM PER SIDE, 0.5 VPP OUT BEFORE THE STEP
vcm lcm 0 0.9
vsig lp lcm sin(0 {0.125*10**(-from/20)} {fsig})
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
tran 0.2n $&stop
meas tran t_ready when v(ready)=0.9 rise=1
let t_ready_ns = (t_ready - 100n)*1e9
print t_ready_ns
set wr_singlescale
set wr_vecnames
wrdata coarse_step.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
.endc
.end
