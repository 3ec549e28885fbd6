v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VINP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VINN}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=IOUTP}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=IOUTN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=FAST}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=ENB}
T {BIAS AND FAST INVERTER} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {IBIAS diode, pin near 0.75 V} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB2 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {50 uA into the M5 diode} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MB3 L=4 W=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {M5 diode, same L as M5} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
T {PD pull-down} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {PD pull-up} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {FAST inverter} 1590 40 0 0 0.2 0.2 {}
T {INPUT GATES} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MS1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=VINP}
C {lab_pin.sym} -20 260 0 1 {name=l30 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {series gate, about 200 Ohm} 30 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 260 0 0 {name=MS2P L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l33 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 240 260 0 1 {name=l34 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 280 230 0 0 {name=l35 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 260 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=MS1N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l37 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 500 260 0 1 {name=l38 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 540 290 0 0 {name=l39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 260 0 0 {name=l40 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MS2N L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l41 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 760 260 0 1 {name=l42 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 800 230 0 0 {name=l43 sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 260 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=MS3P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l45 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1020 260 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 290 0 0 {name=l47 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1060 260 0 0 {name=l48 sig_type=std_logic lab=AVSS}
T {always on, holds the common mode in FAST} 1070 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=MS3N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l49 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1280 260 0 1 {name=l50 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 290 0 0 {name=l51 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1320 260 0 0 {name=l52 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=MS4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l53 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1540 260 0 1 {name=l54 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1580 290 0 0 {name=l55 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1580 260 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {FAST null} 1590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 0 0 {name=MS5 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l57 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1800 260 0 1 {name=l58 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1840 230 0 0 {name=l59 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1840 260 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {OTA P} 0 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MTP L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} -20 520 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 550 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=AVSS}
T {OTA tail} 30 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 520 0 0 {name=M3P L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l65 sig_type=std_logic lab=DP}
C {lab_pin.sym} 240 520 0 1 {name=l66 sig_type=std_logic lab=VA}
C {lab_pin.sym} 280 550 0 0 {name=l67 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 280 520 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {pair, forced node on the diode side} 290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=M4P L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l69 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 500 520 0 1 {name=l70 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 550 0 0 {name=l71 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 540 520 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=M6P L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l73 sig_type=std_logic lab=DP}
C {lab_pin.sym} 760 520 0 1 {name=l74 sig_type=std_logic lab=DP}
C {lab_pin.sym} 800 490 0 0 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 520 0 0 {name=l76 sig_type=std_logic lab=AVDD}
T {load, low gm for noise} 810 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=M7P L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l77 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1020 520 0 1 {name=l78 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1060 490 0 0 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 520 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=M8P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l81 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1280 520 0 1 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 550 0 0 {name=l83 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1320 520 0 0 {name=l84 sig_type=std_logic lab=AVSS}
T {PD pull-down} 1330 560 0 0 0.2 0.2 {}
T {FORCING BRANCH P} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M1P L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l85 sig_type=std_logic lab=VA}
C {lab_pin.sym} -20 780 0 1 {name=l86 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 20 810 0 0 {name=l87 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 780 0 0 {name=l88 sig_type=std_logic lab=AVSS}
T {L=4 for flicker, gm/Id near 4} 30 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 780 0 0 {name=M2P L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l89 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 240 780 0 1 {name=l90 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 280 810 0 0 {name=l91 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 780 0 0 {name=l92 sig_type=std_logic lab=AVSS}
T {copy of M1} 290 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=M5P L=4 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l93 sig_type=std_logic lab=VA}
C {lab_pin.sym} 500 780 0 1 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 750 0 0 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 780 0 0 {name=l96 sig_type=std_logic lab=AVDD}
T {105 uA, long for flicker} 550 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=M9P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l97 sig_type=std_logic lab=VA}
C {lab_pin.sym} 760 780 0 1 {name=l98 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 810 0 0 {name=l99 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 800 780 0 0 {name=l100 sig_type=std_logic lab=AVSS}
T {PD pull-down} 810 820 0 0 0.2 0.2 {}
C {capa.sym} 1040 780 0 0 {name=CwP1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 750 0 0 {name=l101 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1040 810 0 0 {name=l102 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1070 820 0 0 0.2 0.2 {}
C {capa.sym} 1300 780 0 0 {name=CwP2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 750 0 0 {name=l103 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1300 810 0 0 {name=l104 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1330 820 0 0 0.2 0.2 {}
T {OTA N} 0 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MTN L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l105 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} -20 1040 0 1 {name=l106 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1070 0 0 {name=l107 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1040 0 0 {name=l108 sig_type=std_logic lab=AVSS}
T {OTA tail} 30 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1040 0 0 {name=M3N L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l109 sig_type=std_logic lab=DN}
C {lab_pin.sym} 240 1040 0 1 {name=l110 sig_type=std_logic lab=VB}
C {lab_pin.sym} 280 1070 0 0 {name=l111 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 280 1040 0 0 {name=l112 sig_type=std_logic lab=AVSS}
T {pair, forced node on the diode side} 290 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=M4N L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l113 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 500 1040 0 1 {name=l114 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 1070 0 0 {name=l115 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 540 1040 0 0 {name=l116 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1040 0 0 {name=M6N L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l117 sig_type=std_logic lab=DN}
C {lab_pin.sym} 760 1040 0 1 {name=l118 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 1010 0 0 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 1040 0 0 {name=l120 sig_type=std_logic lab=AVDD}
T {load, low gm for noise} 810 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1040 0 0 {name=M7N L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l121 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1020 1040 0 1 {name=l122 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1060 1010 0 0 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1040 0 0 {name=l124 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=M8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l125 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1280 1040 0 1 {name=l126 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 1070 0 0 {name=l127 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1320 1040 0 0 {name=l128 sig_type=std_logic lab=AVSS}
T {PD pull-down} 1330 1080 0 0 0.2 0.2 {}
T {FORCING BRANCH N} 0 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=M1N L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l129 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 1300 0 1 {name=l130 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 20 1330 0 0 {name=l131 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1300 0 0 {name=l132 sig_type=std_logic lab=AVSS}
T {L=4 for flicker, gm/Id near 4} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1300 0 0 {name=M2N L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l133 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 240 1300 0 1 {name=l134 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 280 1330 0 0 {name=l135 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 1300 0 0 {name=l136 sig_type=std_logic lab=AVSS}
T {copy of M1} 290 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M5N L=4 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l137 sig_type=std_logic lab=VB}
C {lab_pin.sym} 500 1300 0 1 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 1270 0 0 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1300 0 0 {name=l140 sig_type=std_logic lab=AVDD}
T {105 uA, long for flicker} 550 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=M9N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l141 sig_type=std_logic lab=VB}
C {lab_pin.sym} 760 1300 0 1 {name=l142 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 1330 0 0 {name=l143 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 800 1300 0 0 {name=l144 sig_type=std_logic lab=AVSS}
T {PD pull-down} 810 1340 0 0 0.2 0.2 {}
C {capa.sym} 1040 1300 0 0 {name=CwN1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1270 0 0 {name=l145 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1040 1330 0 0 {name=l146 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1070 1340 0 0 0.2 0.2 {}
C {capa.sym} 1300 1300 0 0 {name=CwN2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1270 0 0 {name=l147 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1300 1330 0 0 {name=l148 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1330 1340 0 0 0.2 0.2 {}
T {R_IN} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1560 0 0 {name=RA0 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l149 sig_type=std_logic lab=VA}
C {lab_pin.sym} 0 1590 0 0 {name=l150 sig_type=std_logic lab=RA1}
C {lab_pin.sym} -20 1560 0 1 {name=l151 sig_type=std_logic lab=AVSS}
T {R_in unit} 30 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1560 0 0 {name=RA1 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1530 0 0 {name=l152 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 260 1590 0 0 {name=l153 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 240 1560 0 1 {name=l154 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1560 0 0 {name=RA2 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1530 0 0 {name=l155 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 520 1590 0 0 {name=l156 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 500 1560 0 1 {name=l157 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1560 0 0 {name=RA3 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1530 0 0 {name=l158 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 780 1590 0 0 {name=l159 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 760 1560 0 1 {name=l160 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1560 0 0 {name=RA4 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1530 0 0 {name=l161 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 1040 1590 0 0 {name=l162 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 1020 1560 0 1 {name=l163 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1560 0 0 {name=RA5 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1530 0 0 {name=l164 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 1300 1590 0 0 {name=l165 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 1280 1560 0 1 {name=l166 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1560 0 0 {name=RA6 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1530 0 0 {name=l167 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 1560 1590 0 0 {name=l168 sig_type=std_logic lab=RA7}
C {lab_pin.sym} 1540 1560 0 1 {name=l169 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1560 0 0 {name=RA7 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1530 0 0 {name=l170 sig_type=std_logic lab=RA7}
C {lab_pin.sym} 1820 1590 0 0 {name=l171 sig_type=std_logic lab=RA8}
C {lab_pin.sym} 1800 1560 0 1 {name=l172 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2080 1560 0 0 {name=RA8 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1530 0 0 {name=l173 sig_type=std_logic lab=RA8}
C {lab_pin.sym} 2080 1590 0 0 {name=l174 sig_type=std_logic lab=RA9}
C {lab_pin.sym} 2060 1560 0 1 {name=l175 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2340 1560 0 0 {name=RA9 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 1530 0 0 {name=l176 sig_type=std_logic lab=RA9}
C {lab_pin.sym} 2340 1590 0 0 {name=l177 sig_type=std_logic lab=RA10}
C {lab_pin.sym} 2320 1560 0 1 {name=l178 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 1560 0 0 {name=RA10 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1530 0 0 {name=l179 sig_type=std_logic lab=RA10}
C {lab_pin.sym} 2600 1590 0 0 {name=l180 sig_type=std_logic lab=RA11}
C {lab_pin.sym} 2580 1560 0 1 {name=l181 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2860 1560 0 0 {name=RA11 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2860 1530 0 0 {name=l182 sig_type=std_logic lab=RA11}
C {lab_pin.sym} 2860 1590 0 0 {name=l183 sig_type=std_logic lab=RA12}
C {lab_pin.sym} 2840 1560 0 1 {name=l184 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3120 1560 0 0 {name=RA12 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 1530 0 0 {name=l185 sig_type=std_logic lab=RA12}
C {lab_pin.sym} 3120 1590 0 0 {name=l186 sig_type=std_logic lab=RA13}
C {lab_pin.sym} 3100 1560 0 1 {name=l187 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3380 1560 0 0 {name=RA13 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 1530 0 0 {name=l188 sig_type=std_logic lab=RA13}
C {lab_pin.sym} 3380 1590 0 0 {name=l189 sig_type=std_logic lab=RA14}
C {lab_pin.sym} 3360 1560 0 1 {name=l190 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3640 1560 0 0 {name=RA14 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 1530 0 0 {name=l191 sig_type=std_logic lab=RA14}
C {lab_pin.sym} 3640 1590 0 0 {name=l192 sig_type=std_logic lab=RA15}
C {lab_pin.sym} 3620 1560 0 1 {name=l193 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3900 1560 0 0 {name=RA15 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3900 1530 0 0 {name=l194 sig_type=std_logic lab=RA15}
C {lab_pin.sym} 3900 1590 0 0 {name=l195 sig_type=std_logic lab=RA}
C {lab_pin.sym} 3880 1560 0 1 {name=l196 sig_type=std_logic lab=AVSS}
T {R_IN} 0 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1820 0 0 {name=RB0 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l197 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 1850 0 0 {name=l198 sig_type=std_logic lab=RB1}
C {lab_pin.sym} -20 1820 0 1 {name=l199 sig_type=std_logic lab=AVSS}
T {R_in unit} 30 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1820 0 0 {name=RB1 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1790 0 0 {name=l200 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 260 1850 0 0 {name=l201 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 240 1820 0 1 {name=l202 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1820 0 0 {name=RB2 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1790 0 0 {name=l203 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 520 1850 0 0 {name=l204 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 500 1820 0 1 {name=l205 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1820 0 0 {name=RB3 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1790 0 0 {name=l206 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 780 1850 0 0 {name=l207 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 760 1820 0 1 {name=l208 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1820 0 0 {name=RB4 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l209 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 1040 1850 0 0 {name=l210 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 1020 1820 0 1 {name=l211 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1820 0 0 {name=RB5 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1790 0 0 {name=l212 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 1300 1850 0 0 {name=l213 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 1280 1820 0 1 {name=l214 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1820 0 0 {name=RB6 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l215 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 1560 1850 0 0 {name=l216 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 1540 1820 0 1 {name=l217 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1820 0 0 {name=RB7 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1790 0 0 {name=l218 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 1820 1850 0 0 {name=l219 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 1800 1820 0 1 {name=l220 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2080 1820 0 0 {name=RB8 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1790 0 0 {name=l221 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 2080 1850 0 0 {name=l222 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 2060 1820 0 1 {name=l223 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2340 1820 0 0 {name=RB9 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 1790 0 0 {name=l224 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 2340 1850 0 0 {name=l225 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 2320 1820 0 1 {name=l226 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 1820 0 0 {name=RB10 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1790 0 0 {name=l227 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 2600 1850 0 0 {name=l228 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 2580 1820 0 1 {name=l229 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2860 1820 0 0 {name=RB11 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2860 1790 0 0 {name=l230 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 2860 1850 0 0 {name=l231 sig_type=std_logic lab=RB12}
C {lab_pin.sym} 2840 1820 0 1 {name=l232 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3120 1820 0 0 {name=RB12 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 1790 0 0 {name=l233 sig_type=std_logic lab=RB12}
C {lab_pin.sym} 3120 1850 0 0 {name=l234 sig_type=std_logic lab=RB13}
C {lab_pin.sym} 3100 1820 0 1 {name=l235 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3380 1820 0 0 {name=RB13 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 1790 0 0 {name=l236 sig_type=std_logic lab=RB13}
C {lab_pin.sym} 3380 1850 0 0 {name=l237 sig_type=std_logic lab=RB14}
C {lab_pin.sym} 3360 1820 0 1 {name=l238 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3640 1820 0 0 {name=RB14 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 1790 0 0 {name=l239 sig_type=std_logic lab=RB14}
C {lab_pin.sym} 3640 1850 0 0 {name=l240 sig_type=std_logic lab=RB15}
C {lab_pin.sym} 3620 1820 0 1 {name=l241 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3900 1820 0 0 {name=RB15 L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3900 1790 0 0 {name=l242 sig_type=std_logic lab=RB15}
C {lab_pin.sym} 3900 1850 0 0 {name=l243 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3880 1820 0 1 {name=l244 sig_type=std_logic lab=AVSS}
T {TRIODE AND COMMON-MODE CAPACITORS} 0 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MR1[11:0] L=0.35 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l245 sig_type=std_logic lab=RA}
C {lab_pin.sym} -20 2080 0 1 {name=l246 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2050 0 0 {name=l247 sig_type=std_logic lab=RC}
C {lab_pin.sym} 20 2080 0 0 {name=l248 sig_type=std_logic lab=RC}
T {triode, n-well on RC} 30 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2080 0 0 {name=MR2[11:0] L=0.35 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2110 0 0 {name=l249 sig_type=std_logic lab=RB}
C {lab_pin.sym} 240 2080 0 1 {name=l250 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 2050 0 0 {name=l251 sig_type=std_logic lab=RC}
C {lab_pin.sym} 280 2080 0 0 {name=l252 sig_type=std_logic lab=RC}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l253 sig_type=std_logic lab=RC}
C {lab_pin.sym} 500 2080 0 1 {name=l254 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 2110 0 0 {name=l255 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 2080 0 0 {name=l256 sig_type=std_logic lab=AVSS}
T {PD pull-down} 550 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2080 0 0 {name=CA model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 2050 0 0 {name=l257 sig_type=std_logic lab=RA}
C {lab_pin.sym} 780 2110 0 0 {name=l258 sig_type=std_logic lab=AVSS}
T {common-mode conductance} 810 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2080 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2050 0 0 {name=l259 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1040 2110 0 0 {name=l260 sig_type=std_logic lab=AVSS}
