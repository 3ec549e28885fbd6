dulcet-echo wake-up: PD release to settled gain at code 40, with the sequencer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40 fsig=5meg

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* DRIVE
.include macro_drive.sp

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready avdd 0 dvdd 0 dulcet_echo

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(ready)
tran 0.2n 2.4u
meas tran t_ready when v(ready)=0.9 rise=1
let t_ready_ns = (t_ready - 100n)*1e9
print t_ready_ns
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
.endc
.end
