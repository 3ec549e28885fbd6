v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA} 0 -320 0 0 0.4 0.4 {}
T {REFERENCE BRANCH} 660 -320 0 0 0.4 0.4 {}
T {OUTPUT COPIES} 980 -320 0 0 0.4 0.4 {}
T {START-UP AND POWER-DOWN} 1640 -320 0 0 0.4 0.4 {}
T {pair, VX on the diode side} 20 140 0 0 0.2 0.2 {}
T {loads} 140 -160 0 0 0.2 0.2 {}
T {tail, 10 uA} 240 250 0 0 0.2 0.2 {}
T {one fifth copy feeds the tail diode} 540 -60 0 0 0.2 0.2 {}
T {dominant pole on PG} 410 -60 0 0 0.2 0.2 {}
T {wide, so PG clears the OTA tail at ss and -20 C} 740 -160 0 0 0.2 0.2 {}
T {24 kOhm: VREF / 50 uA} 740 110 0 0 0.2 0.2 {}
T {wire load estimates} 560 150 0 0 0.2 0.2 {}
T {50 uA to each block, one copy each, equal to the reference device} 1000 80 0 0 0.2 0.2 {}
T {weak pull-up, about 1 uA} 1840 -160 0 0 0.2 0.2 {}
T {releases once the tail runs} 1840 140 0 0 0.2 0.2 {}
T {start-up kick on PG} 2040 140 0 0 0.2 0.2 {}
T {PD pulls: copies off, tail off} 2240 -160 0 0 0.2 0.2 {}
N -100 -200 2300 -200 {lab=AVDD}
N -100 400 2300 400 {lab=AVSS}
N 120 -130 120 -200 {lab=AVDD}
N 320 -130 320 -200 {lab=AVDD}
N 520 -130 520 -200 {lab=AVDD}
N 400 -130 400 -200 {lab=AVDD}
N 720 -130 720 -200 {lab=AVDD}
N 1020 -130 1020 -200 {lab=AVDD}
N 1170 -130 1170 -200 {lab=AVDD}
N 1320 -130 1320 -200 {lab=AVDD}
N 1470 -130 1470 -200 {lab=AVDD}
N 1620 -130 1620 -200 {lab=AVDD}
N 1820 -130 1820 -200 {lab=AVDD}
N 2220 -130 2220 -200 {lab=AVDD}
N 120 -70 120 -50 {lab=DA}
N 80 -100 60 -100 {lab=DA}
N 60 -100 60 -50 {lab=DA}
N 60 -50 120 -50 {lab=DA}
N 280 -100 200 -100 {lab=DA}
N 200 -100 200 -50 {lab=DA}
N 120 -50 200 -50 {lab=DA}
N 120 -50 120 70 {lab=DA}
N 320 -70 320 -20 {lab=PG}
N 320 -20 320 70 {lab=PG}
N 320 -20 400 -20 {lab=PG}
N 400 -70 400 -20 {lab=PG}
N 120 130 120 160 {lab=TAIL}
N 320 130 320 160 {lab=TAIL}
N 120 160 320 160 {lab=TAIL}
N 220 160 220 190 {lab=TAIL}
N 220 250 220 400 {lab=AVSS}
N 240 100 280 100 {lab=VREF}
N 520 -70 520 170 {lab=VBN}
N 470 170 520 170 {lab=VBN}
N 520 170 520 190 {lab=VBN}
N 480 220 470 220 {lab=VBN}
N 470 220 470 170 {lab=VBN}
N 520 250 520 400 {lab=AVSS}
N 720 -70 720 0 {lab=VX}
N 720 0 720 70 {lab=VX}
N 720 0 800 0 {lab=VX}
N 800 0 800 70 {lab=VX}
N 720 130 720 400 {lab=AVSS}
N 800 130 800 400 {lab=AVSS}
N 600 130 600 400 {lab=AVSS}
N 1020 -70 1020 0 {lab=IB_IN}
N 1170 -70 1170 0 {lab=IB_G1}
N 1320 -70 1320 0 {lab=IB_G2}
N 1470 -70 1470 0 {lab=IB_G3}
N 1620 -70 1620 0 {lab=IB_OUT}
N 1820 -70 1820 0 {lab=SU}
N 1820 0 1820 70 {lab=SU}
N 1670 0 1820 0 {lab=SU}
N 1670 0 1670 70 {lab=SU}
N 1820 0 1960 0 {lab=SU}
N 1960 0 1960 100 {lab=SU}
N 1960 100 1980 100 {lab=SU}
N 1820 130 1820 400 {lab=AVSS}
N 1670 130 1670 400 {lab=AVSS}
N 2020 130 2020 400 {lab=AVSS}
N 2220 130 2220 400 {lab=AVSS}
C {iopin.sym} -100 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -100 400 0 1 {name=p2 lab=AVSS}
C {ipin.sym} 240 100 0 0 {name=p3 lab=VREF}
C {ipin.sym} -100 -400 0 0 {name=p4 lab=EN}
C {ipin.sym} -100 -360 0 0 {name=p5 lab=ENB}
C {opin.sym} 1020 0 0 0 {name=p6 lab=IB_IN}
C {opin.sym} 1170 0 0 0 {name=p7 lab=IB_G1}
C {opin.sym} 1320 0 0 0 {name=p8 lab=IB_G2}
C {opin.sym} 1470 0 0 0 {name=p9 lab=IB_G3}
C {opin.sym} 1620 0 0 0 {name=p10 lab=IB_OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -100 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l2 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 100 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 100 0 1 {name=l4 sig_type=std_logic lab=VX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l5 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l6 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 220 0 1 {name=l7 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l8 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -100 0 0 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 480 -100 0 1 {name=l10 sig_type=std_logic lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MREF L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -100 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 680 -100 0 1 {name=l12 sig_type=std_logic lab=PG}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 100 0 0 {name=RREF L=23.65 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 100 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {capa.sym} 800 100 0 0 {name=Cw1 m=1 value=10f}
C {capa.sym} 600 100 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 600 70 0 1 {name=l14 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MC1 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -100 0 1 {name=l16 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -100 0 0 {name=MC2 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -100 0 0 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1130 -100 0 1 {name=l18 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MC3 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1280 -100 0 1 {name=l20 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -100 0 0 {name=MC4 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -100 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1430 -100 0 1 {name=l22 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=MC5 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -100 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -100 0 1 {name=l24 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -100 0 0 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -100 0 1 {name=l26 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 100 0 0 {name=l27 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 100 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 100 0 0 {name=l29 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 70 0 0 {name=l30 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 1650 100 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 100 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1630 100 0 1 {name=l32 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -100 0 1 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 -70 0 0 {name=l35 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 100 0 0 {name=l36 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2180 100 0 1 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 70 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 -50 0 0 {name=l39 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -20 0 1 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 470 220 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 0 0 0 {name=l43 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1960 0 0 0 {name=l44 sig_type=std_logic lab=SU}
