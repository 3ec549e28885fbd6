v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ENB}
C {opin.sym} -400 -400 0 0 {name=p6 lab=IB_IN}
C {opin.sym} -400 -360 0 0 {name=p7 lab=IB_G1}
C {opin.sym} -400 -320 0 0 {name=p8 lab=IB_G2}
C {opin.sym} -400 -280 0 0 {name=p9 lab=IB_G3}
C {opin.sym} -400 -240 0 0 {name=p10 lab=IB_OUT}
T {OTA} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VX}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {pair, VX on the diode side} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=DA}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {load} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=DA}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {tail, 10 uA} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {tail diode} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M7 L=2 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {one fifth copy feeds the tail} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 30 0 0 {name=l30 sig_type=std_logic lab=PG}
T {dominant pole on PG} 1850 40 0 0 0.2 0.2 {}
T {REFERENCE BRANCH} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MREF L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=VX}
C {lab_pin.sym} -20 260 0 1 {name=l32 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 260 0 0 {name=l34 sig_type=std_logic lab=AVDD}
T {reference branch, wide so PG clears the OTA tail at ss and -20 C} 30 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 260 0 0 {name=RREF L=23.65 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 230 0 0 {name=l35 sig_type=std_logic lab=VX}
C {lab_pin.sym} 260 290 0 0 {name=l36 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 240 260 0 1 {name=l37 sig_type=std_logic lab=AVSS}
T {24 kOhm} 290 300 0 0 0.2 0.2 {}
C {capa.sym} 520 260 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 230 0 0 {name=l38 sig_type=std_logic lab=VX}
C {lab_pin.sym} 520 290 0 0 {name=l39 sig_type=std_logic lab=AVSS}
T {wire load estimate} 550 300 0 0 0.2 0.2 {}
C {capa.sym} 780 260 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 230 0 0 {name=l40 sig_type=std_logic lab=PG}
C {lab_pin.sym} 780 290 0 0 {name=l41 sig_type=std_logic lab=AVSS}
T {wire load estimate} 810 300 0 0 0.2 0.2 {}
T {OUTPUT COPIES} 0 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MC1 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l42 sig_type=std_logic lab=IB_IN}
C {lab_pin.sym} -20 520 0 1 {name=l43 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 490 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 520 0 0 {name=l45 sig_type=std_logic lab=AVDD}
T {50 uA copy} 30 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 520 0 0 {name=MC2 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l46 sig_type=std_logic lab=IB_G1}
C {lab_pin.sym} 240 520 0 1 {name=l47 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 490 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 520 0 0 {name=l49 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MC3 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l50 sig_type=std_logic lab=IB_G2}
C {lab_pin.sym} 500 520 0 1 {name=l51 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 490 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 520 0 0 {name=l53 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MC4 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l54 sig_type=std_logic lab=IB_G3}
C {lab_pin.sym} 760 520 0 1 {name=l55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 800 490 0 0 {name=l56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 520 0 0 {name=l57 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MC5 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l58 sig_type=std_logic lab=IB_OUT}
C {lab_pin.sym} 1020 520 0 1 {name=l59 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 490 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 520 0 0 {name=l61 sig_type=std_logic lab=AVDD}
T {START-UP AND POWER-DOWN} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l62 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 780 0 1 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 750 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 780 0 0 {name=l65 sig_type=std_logic lab=AVDD}
T {weak pull-up, about 1 uA} 30 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l66 sig_type=std_logic lab=SU}
C {lab_pin.sym} 240 780 0 1 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 810 0 0 {name=l68 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 780 0 0 {name=l69 sig_type=std_logic lab=AVSS}
T {releases once the tail runs} 290 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MS3 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l70 sig_type=std_logic lab=PG}
C {lab_pin.sym} 500 780 0 1 {name=l71 sig_type=std_logic lab=SU}
C {lab_pin.sym} 540 810 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 780 0 0 {name=l73 sig_type=std_logic lab=AVSS}
T {start-up kick on PG} 550 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l74 sig_type=std_logic lab=SU}
C {lab_pin.sym} 760 780 0 1 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 810 0 0 {name=l76 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 800 780 0 0 {name=l77 sig_type=std_logic lab=AVSS}
T {PD pull-down} 810 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l78 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 780 0 1 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 750 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 780 0 0 {name=l81 sig_type=std_logic lab=AVDD}
T {PD pull-up, copies off} 1070 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 780 0 1 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 810 0 0 {name=l84 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1320 780 0 0 {name=l85 sig_type=std_logic lab=AVSS}
T {PD pull-down} 1330 820 0 0 0.2 0.2 {}
