* dulcet-echo top level

* ANALOG CORE
* The leaves as the sequencer sees them. Small-signal benches drive this level from static
* control levels, since an operating point leaves the sequencer's latches undecided.
* Each leaf has its own supply port, so a bench can read the leaves' currents apart.
.subckt dulcet_echo_core VINP VINN VOUTP VOUTN VREF EN ENB CLAMP FAST SETTLE
+ C1_0 C1_1 C2_0 C2_1 C3_0 C3_1 TAP_0 TAP_1 TAP_2 TAP_3 TAP_4 TAP_5
+ AVDD_BIAS AVDD_IN AVDD_G1 AVDD_G2 AVDD_G3 AVDD_OUT AVSS
xbias AVDD_BIAS AVSS VREF EN ENB ib_in ib_g1 ib_g2 ib_g3 ib_out vga_bias
xin AVDD_IN AVSS VINP VINN i0p i0n ib_in FAST EN ENB vga_input

* The cells alternate in polarity, so every output stack faces the far rail.
xg1 AVDD_G1 AVSS i0p i0n i1p i1n ib_g1 C1_0 C1_1 SETTLE EN ENB vga_gain_cell_p
xg2 AVDD_G2 AVSS i1p i1n i2p i2n ib_g2 C2_0 C2_1 SETTLE EN ENB vga_gain_cell_n
xg3 AVDD_G3 AVSS i2p i2n i3p i3n ib_g3 C3_0 C3_1 SETTLE EN ENB vga_gain_cell_p
xout AVDD_OUT AVSS i3p i3n VOUTP VOUTN ib_out TAP_0 TAP_1 TAP_2 TAP_3 TAP_4 TAP_5 CLAMP FAST EN ENB vga_output

* WIRE LOADS
* Estimated routing between the leaves, 100 to 200 um of metal 2 at about 0.1 fF/um.
* To be removed once the core is drawn and extracted.
cw0p i0p AVSS 20f
cw0n i0n AVSS 20f
cw1p i1p AVSS 15f
cw1n i1n AVSS 15f
cw2p i2p AVSS 15f
cw2n i2n AVSS 15f
cw3p i3p AVSS 20f
cw3n i3n AVSS 20f
cwib_in ib_in AVSS 20f
cwib_g1 ib_g1 AVSS 20f
cwib_g2 ib_g2 AVSS 20f
cwib_g3 ib_g3 AVSS 20f
cwib_out ib_out AVSS 20f
.ends

* WHOLE MACRO
.subckt dulcet_echo VINP VINN VOUTP VOUTN VREF CLK PD GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 READY
+ AVDD AVSS DVDD DVSS
xmacro VINP VINN VOUTP VOUTN VREF CLK PD GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 READY
+ AVDD AVDD AVDD AVDD AVDD AVDD AVSS DVDD DVSS dulcet_echo_supplies
.ends

* WHOLE MACRO, ONE SUPPLY PORT PER LEAF
.subckt dulcet_echo_supplies VINP VINN VOUTP VOUTN VREF CLK PD GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 READY
+ AVDD_BIAS AVDD_IN AVDD_G1 AVDD_G2 AVDD_G3 AVDD_OUT AVSS DVDD DVSS
xctrl C1_0 C1_1 C2_0 C2_1 C3_0 C3_1 CLAMP CLK EN ENB FAST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 PD READY
+ SETTLE TAP_0 TAP_1 TAP_2 TAP_3 TAP_4 TAP_5 DVDD DVSS dulcet_ctrl
xcore VINP VINN VOUTP VOUTN VREF EN ENB CLAMP FAST SETTLE C1_0 C1_1 C2_0 C2_1 C3_0 C3_1
+ TAP_0 TAP_1 TAP_2 TAP_3 TAP_4 TAP_5 AVDD_BIAS AVDD_IN AVDD_G1 AVDD_G2 AVDD_G3 AVDD_OUT AVSS
+ dulcet_echo_core

* WIRE LOADS
* Control routing from the sequencer across the core, about 300 um each.
cwen EN DVSS 30f
cwenb ENB DVSS 30f
cwclamp CLAMP DVSS 30f
cwfast FAST DVSS 40f
cwsettle SETTLE DVSS 30f
.ends
