dulcet-echo model bench: output stage transresistance per tap at 10 MHz and its pole
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param t0=1 t1=0 t2=0 t3=0 t4=0 t5=0 units=4 idc=105u

* SUPPLIES AND CONTROLS
vdda avdd 0 {vdd}
vddc vddc 0 {vdd}
vss avss 0 0
ven ens 0 {vdd}
venb enbs 0 0
vclamp clamps 0 0
vfast fasts 0 0
vt0 tap0s 0 {vdd*t0}
vt1 tap1s 0 {vdd*t1}
vt2 tap2s 0 {vdd*t2}
vt3 tap3s 0 {vdd*t3}
vt4 tap4s 0 {vdd*t4}
vt5 tap5s 0 {vdd*t5}
ren ens en 200
renb enbs enb 200
rclamp clamps clamp 200
rfast fasts fast 200
rt0 tap0s tap0 200
rt1 tap1s tap1 200
rt2 tap2s tap2 200
rt3 tap3s tap3 200
rt4 tap4s tap4 200
rt5 tap5s tap5 200

* BIAS GENERATOR
* The macro's own, so every block runs on the bias currents of this corner.
* The input stage's own copy runs into a diode through VIBM. Upstream blocks deliver 2.1 times
* it (M5 of the input stage), so the bench's cell 3 stand-in follow it at every corner.
vref refs 0 1.2
rref refs vref 1k
xbias vddc 0 vref en enb ibi ib1 ib2 ib3 ibias vga_bias
vibm ibi ibim 0
xdibi ibim ibim 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
xdib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
xdib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024
xdib3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 nrd=0.024 nrs=0.024

* GAIN CELL 3 STAND-IN
* As in the output stage's own block bench: per side an ideal source of units x 105 uA behind
* a pfet_01v8_lvt cascode of the cell's size, and the cell's bank and 10/105 of the chain's
* current behind an nfet_01v8 cascode. Cell 3 runs at A = 4 from code 12 up, so units = 4.
.subckt cell3_side out vddc ps isink=10u units=1 wbank=1
xpc out pcas ps vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W={40*units} nf={4*units} ad={11.6*units} as={11.6*units} pd={81.2*units} ps={81.2*units} nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0
vpcas vddc pcas 0.85
xnc out ncas ns 0 sky130_fd_pr__nfet_01v8 L=0.5 W={wbank} nf=1 ad={0.29*wbank} as={0.29*wbank} pd={2*wbank+0.58} ps={2*wbank+0.58} nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vncas ncas 0 {0.8 + 0.1*units}
ins ns 0 {isink}
.ends

xcp endp vddc psp cell3_side units={units} isink={(units - 1)*idc + idc*10/105} wbank={10*(units - 1) + 2}
xcn endn vddc psn cell3_side units={units} isink={(units - 1)*idc + idc*10/105} wbank={10*(units - 1) + 2}
isp vddc psp dc {units*idc} ac 0.5
isn vddc psn dc {units*idc} ac 0.5 180
vip endp inp 0
vin endn inn 0

* DEVICE UNDER TEST AND ADC DRIVER INPUT
xdut avdd avss inp inn voutp voutn ibias tap0 tap1 tap2 tap3 tap4 tap5 clamp fast en enb vga_output
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
set num_threads=1

* UPSTREAM CURRENT AT THIS CORNER'S BIAS
op
let upstream = 2.1*abs(i(vibm))
alterparam idc = $&upstream

* TRANSRESISTANCE PER TAP
* Differential output over the differential current that enters the string ends.
foreach tap 0 1 2 3 4 5
  alterparam t0 = 0
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  alterparam t4 = 0
  alterparam t5 = 0
  alterparam t$tap = 1
  reset
  ac lin 1 10meg 10meg
  let rt = mag((v(voutp) - v(voutn))/(i(vip) - i(vin)))
  echo "r_tap{$tap}_ohm = $&rt"
  destroy all
end

* POLE AT TAP 4, THE TAP OF CODE 40
* Read against 1 MHz, far above the offset servo's corner.
alterparam t5 = 0
alterparam t4 = 1
reset
ac dec 40 1meg 2g
let zd = mag((v(voutp) - v(voutn))/(i(vip) - i(vin)))
meas ac z1 find zd at=1meg
let zlim = z1/sqrt(2)
meas ac fp when zd=zlim fall=1
echo "pole_hz = $&fp"
.endc
.end
