bias generator loop phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.param vdd=1.8

* SUPPLIES AND CONTROL
VDD AVDD 0 {vdd}
VSS AVSS 0 0
VREF REFS 0 dc 1.2 ac 1
RREF REFS VREF 1k
VEN EN 0 {vdd}
VENB ENB 0 0

XBIAS AVDD AVSS VREF EN ENB IB1 IB2 IB3 IB4 IB5 vga_bias

* RECEIVING DIODES
XD1 IB1 IB1 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD2 IB2 IB2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD3 IB3 IB3 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD4 IB4 IB4 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
XD5 IB5 IB5 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

.control
set num_threads=1
save v(VREF) v(XBIAS.VX)
ac dec 40 1k 10G

* RETURN RATIO
* The loop is not broken. VREF and VX are the two inputs of the OTA, so the returned
* signal over the OTA's differential input is the loop gain, at the true DC point.
let loop = v(XBIAS.VX)/(v(VREF) - v(XBIAS.VX))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=last
meas ac phase_unity find loop_phase at=f_unity
meas ac gain_dc find loop_mag at=1k
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
let gain_db = 20*log10(gain_dc)
print pm_deg f_unity_mhz gain_db
.endc
.end
