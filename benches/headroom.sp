dulcet-echo headroom of every leaf at both peaks of a full-scale echo, input common mode 0.85 and 0.95 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=0 fsig=5meg

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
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
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1
set width=400

* OPERATING POINTS AT THE PEAKS
* A slow loop would null a DC input, so each peak is the last point of a transient that starts
* from the operating point and stops at the 2.25th or 2.75th period of the tone. The show table
* after each stop is read by benches/headroom.py.
save v(vinp) v(vinn)
foreach code 0 40
  alterparam code = $code
  foreach cm 85 95
    reset
    alter vcm dc = $cm/100
    op
    echo "headroom case quiescent code{$code}cm0{$cm}"
    show m : vds vdsat id
    tran 0.2n 450n
    echo "headroom case positive code{$code}cm0{$cm}"
    show m : vds vdsat id
    tran 0.2n 550n
    echo "headroom case negative code{$code}cm0{$cm}"
    show m : vds vdsat id
  end
end
.endc
.end
