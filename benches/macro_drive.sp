* The pins driven as a chip would, at gain code {code} with a tone at {fsig} and {phase} degrees.
.param phase=0

* REFERENCE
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
vsig lp lcm sin(0 {0.125*10**(-code/20)} {fsig} 0 0 {phase})
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p
