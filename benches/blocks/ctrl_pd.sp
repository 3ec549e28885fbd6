dulcet_ctrl block bench: the sequencer's supply current in power-down with the clock running
* The sequencer as synthesised, each net with its estimated wire load; signoff puts the kit's cells as
* extracted from the kit's own layouts (junction areas and perimeters, each cell's wiring) in place of
* the copies that this netlist carries.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/ctrl/dulcet_ctrl.spice
.param vdd=1.8

* SUPPLY
vdvdd dvdd 0 {vdd}

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clks 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
rclk clks clk 50

* PD HELD HIGH, GAIN 40 (101000) FROM 20 NS
vpd pd 0 {vdd}
vg3 g3 0 pwl(0 0 20n 0 21n {vdd})
vg5 g5 0 pwl(0 0 20n 0 21n {vdd})

* EACH OUTPUT RUNS ACROSS THE ANALOG CORE TO ITS SWITCHES' GATES, AS IN THE FLOW'S CONSTRAINTS
.subckt load20f n
c1 n 0 20f
.ends
xl0 c1_0 load20f
xl1 c1_1 load20f
xl2 c2_0 load20f
xl3 c2_1 load20f
xl4 c3_0 load20f
xl5 c3_1 load20f
xl6 clamp load20f
xl7 en load20f
xl8 enb load20f
xl9 fast load20f
xl10 ready load20f
xl11 settle load20f
xl12 tap0 load20f
xl13 tap1 load20f
xl14 tap2 load20f
xl15 tap3 load20f
xl16 tap4 load20f
xl17 tap5 load20f

xdut c1_0 c1_1 c2_0 c2_1 c3_0 c3_1 clamp clk en enb fast 0 0 0 g3 0 g5 pd ready settle
+ tap0 tap1 tap2 tap3 tap4 tap5 dvdd 0 dulcet_ctrl

.control
set num_threads=1
save i(vdvdd) v(clk) v(en) v(ready)
tran 0.1n 400n

* THE MEAN OVER TEN CLOCK PERIODS, AFTER THE RESET HAS SETTLED, AND THE SAME SPAN WITH THE CLOCK
* HELD, WHICH LEAVES THE LEAKAGE ALONE
meas tran id avg i(vdvdd) from=200n to=400n
meas tran ven max v(en) from=200n to=400n
meas tran vready max v(ready) from=200n to=400n
let ctrl_pd_ua = -id*1e6
let ctrl_pd_en_mv = ven*1e3
let ctrl_pd_ready_mv = vready*1e3
print ctrl_pd_ua ctrl_pd_en_mv ctrl_pd_ready_mv
alter @vclk[pulse] = [ 0 0 3n 0.5n 0.5n 9.5n 20n ]
tran 0.1n 400n
meas tran idl avg i(vdvdd) from=200n to=400n
let ctrl_leak_ua = -idl*1e6
print ctrl_leak_ua
.endc
.end
