v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} 40 -640 0 0 {name=p1 lab=AVDD}
C {iopin.sym} 40 -600 0 0 {name=p2 lab=AVSS}
C {ipin.sym} 40 -560 0 0 {name=p3 lab=VINP}
C {ipin.sym} 40 -520 0 0 {name=p4 lab=VINN}
C {iopin.sym} 40 -480 0 0 {name=p5 lab=IOUTP}
C {iopin.sym} 40 -440 0 0 {name=p6 lab=IOUTN}
C {iopin.sym} 40 -400 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} 40 -360 0 0 {name=p8 lab=FAST}
C {ipin.sym} 40 -320 0 0 {name=p9 lab=EN}
C {ipin.sym} 40 -280 0 0 {name=p10 lab=ENB}

T {BIAS} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MB1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 120 -30 120 -60 {lab=IBIAS}
N 60 -60 120 -60 {lab=IBIAS}
N 60 -60 60 0 {lab=IBIAS}
N 60 0 80 0 {lab=IBIAS}
N 60 0 60 80 {lab=IBIAS}
N 60 80 260 80 {lab=IBIAS}
N 260 80 260 0 {lab=IBIAS}
N 260 0 280 0 {lab=IBIAS}
C {lab_pin.sym} 120 -60 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=AVSS}
T {50 uA from vga_bias, 10 um fingers like every
NMOS mirror here, so ratios hold at Vds of 0.2 V} 20 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MB2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=AVSS}
C {lab_pin.sym} 320 0 0 0 {name=l5 lab=AVSS}
N 320 -30 320 -70 {lab=VBP}
N 320 -70 320 -100 {lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -130 0 0 {name=MB3 L=4 W=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 280 -130 260 -130 {lab=VBP}
N 260 -130 260 -70 {lab=VBP}
N 260 -70 320 -70 {lab=VBP}
C {lab_pin.sym} 320 -160 0 0 {name=l6 lab=AVDD}
C {lab_pin.sym} 320 -130 0 0 {name=l7 lab=AVDD}
C {lab_pin.sym} 320 -70 0 0 {name=l8 lab=VBP}
T {M5 diode, same L as M5; M5/MB3 = 2.1} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -130 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -160 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 480 -130 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 520 -100 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 520 -130 0 0 {name=l16 lab=AVDD}
T {PD: IBIAS low, VBP high} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -130 0 0 {name=MF1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -100 720 -60 {lab=FASTB}
N 720 -60 720 -30 {lab=FASTB}
N 680 -130 660 -130 {lab=FAST}
N 660 -130 660 -60 {lab=FAST}
N 660 -60 660 0 {lab=FAST}
N 660 0 680 0 {lab=FAST}
C {lab_pin.sym} 660 -60 0 0 {name=l17 lab=FAST}
C {lab_pin.sym} 720 -60 0 1 {name=l18 lab=FASTB}
C {lab_pin.sym} 720 -160 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 720 -130 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=AVSS}
C {lab_pin.sym} 720 0 0 0 {name=l22 lab=AVSS}
T {FAST inverter; MF1 long, so it leaks little in PD at ff, 85 C} 740 -20 0 0 0.2 0.2 {}

T {INPUT GATES} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 380 1 0 {name=MS1P L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 1 0 {name=MS2P L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 100 400 170 400 {lab=VINP}
N 100 400 100 500 {lab=VINP}
N 100 500 170 500 {lab=VINP}
N 230 400 300 400 {lab=GP}
N 300 400 300 500 {lab=GP}
N 230 500 300 500 {lab=GP}
C {lab_pin.sym} 100 450 0 0 {name=l23 lab=VINP}
C {lab_pin.sym} 300 450 0 1 {name=l24 lab=GP}
C {lab_pin.sym} 200 360 0 0 {name=l25 lab=FASTB}
C {lab_pin.sym} 200 400 0 1 {name=l26 lab=AVSS}
C {lab_pin.sym} 200 460 0 0 {name=l27 lab=FAST}
C {lab_pin.sym} 200 500 0 1 {name=l28 lab=AVDD}
T {series gate, near 60 Ohm; wide because it sits in
series with the input and its noise adds directly} 80 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 380 1 0 {name=MS1N L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 1 0 {name=MS2N L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 400 400 470 400 {lab=VINN}
N 400 400 400 500 {lab=VINN}
N 400 500 470 500 {lab=VINN}
N 530 400 600 400 {lab=GN}
N 600 400 600 500 {lab=GN}
N 530 500 600 500 {lab=GN}
C {lab_pin.sym} 400 450 0 0 {name=l29 lab=VINN}
C {lab_pin.sym} 600 450 0 1 {name=l30 lab=GN}
C {lab_pin.sym} 500 360 0 0 {name=l31 lab=FASTB}
C {lab_pin.sym} 500 400 0 1 {name=l32 lab=AVSS}
C {lab_pin.sym} 500 460 0 0 {name=l33 lab=FAST}
C {lab_pin.sym} 500 500 0 1 {name=l34 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 1 0 {name=MS3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 660 0 0 {name=l35 lab=VINP}
C {lab_pin.sym} 230 660 0 1 {name=l36 lab=GP}
C {lab_pin.sym} 200 620 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 200 660 0 1 {name=l38 lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 640 1 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 660 0 0 {name=l39 lab=VINN}
C {lab_pin.sym} 530 660 0 1 {name=l40 lab=GN}
C {lab_pin.sym} 500 620 0 0 {name=l41 lab=AVDD}
C {lab_pin.sym} 500 660 0 1 {name=l42 lab=AVSS}
T {always on; holds the common mode while FAST is high. W=1 L=0.15, because at L=2
the pair's tail lifted the blanked gates by 0.5 V at ss during wake-up} 80 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 380 1 0 {name=MS4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 1 0 {name=MS5 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 700 400 770 400 {lab=GP}
N 700 400 700 500 {lab=GP}
N 700 500 770 500 {lab=GP}
N 830 400 900 400 {lab=GN}
N 900 400 900 500 {lab=GN}
N 830 500 900 500 {lab=GN}
C {lab_pin.sym} 700 450 0 0 {name=l43 lab=GP}
C {lab_pin.sym} 900 450 0 1 {name=l44 lab=GN}
C {lab_pin.sym} 800 360 0 0 {name=l45 lab=FAST}
C {lab_pin.sym} 800 400 0 1 {name=l46 lab=AVSS}
C {lab_pin.sym} 800 460 0 0 {name=l47 lab=FASTB}
C {lab_pin.sym} 800 500 0 1 {name=l48 lab=AVDD}
T {FAST null: both OTA inputs at one level} 680 530 0 0 0.2 0.2 {}

T {OTA P} 1060 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -250 0 0 {name=M6P L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -250 0 1 {name=M7P L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=M3P L=0.35 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -100 0 1 {name=M4P L=0.35 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 20 0 0 {name=MTP L=1 W=280 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1120 -220 1120 -180 {lab=DP}
N 1120 -180 1120 -130 {lab=DP}
N 1080 -250 1080 -180 {lab=DP}
N 1080 -180 1120 -180 {lab=DP}
N 1080 -250 1080 -320 {lab=DP}
N 1080 -320 1400 -320 {lab=DP}
N 1400 -320 1400 -250 {lab=DP}
N 1400 -250 1360 -250 {lab=DP}
N 1320 -220 1320 -180 {lab=G1P}
N 1320 -180 1320 -130 {lab=G1P}
N 1320 -180 1440 -180 {lab=G1P}
N 1440 -180 1440 -100 {lab=G1P}
N 1440 -100 1480 -100 {lab=G1P}
N 1480 -100 1480 -20 {lab=G1P}
N 1480 -20 1680 -20 {lab=G1P}
N 1680 -20 1680 -100 {lab=G1P}
N 1120 -70 1120 -10 {lab=TAILP}
N 1120 -10 1240 -10 {lab=TAILP}
N 1240 -10 1320 -10 {lab=TAILP}
N 1320 -10 1320 -70 {lab=TAILP}
C {lab_pin.sym} 1120 -280 0 0 {name=l49 lab=AVDD}
C {lab_pin.sym} 1120 -250 0 0 {name=l50 lab=AVDD}
C {lab_pin.sym} 1320 -280 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 1320 -250 0 1 {name=l52 lab=AVDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l53 lab=VA}
C {lab_pin.sym} 1120 -100 0 0 {name=l54 lab=AVSS}
C {lab_pin.sym} 1360 -100 0 1 {name=l55 lab=GP}
C {lab_pin.sym} 1320 -100 0 1 {name=l56 lab=AVSS}
C {lab_pin.sym} 1200 20 0 0 {name=l57 lab=IBIAS}
C {lab_pin.sym} 1240 50 0 0 {name=l58 lab=AVSS}
C {lab_pin.sym} 1240 20 0 1 {name=l59 lab=AVSS}
T {pair at 87 uA each, weak inversion, for the OTA noise; L=0.35
keeps its gate load on the forced node small, and the width keeps
Vgs low, so the tail keeps 50 mV at ss with VA at 0.725 V; forced
node on the diode side} 1000 80 0 0 0.2 0.2 {}
T {tail 7 x IBIAS} 1260 30 0 0 0.2 0.2 {}
T {loads at a quarter of the pair's gm; L=1} 1000 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -550 0 0 {name=M10P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -580 0 0 {name=l250 lab=AVDD}
C {lab_pin.sym} 980 -550 0 0 {name=l251 lab=EN}
C {lab_pin.sym} 1020 -520 0 0 {name=l252 lab=DP}
C {lab_pin.sym} 1020 -550 0 1 {name=l253 lab=AVDD}
T {PD: loads off, so they leak no current into G1 and M8} 940 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=M8P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l60 lab=G1P}
C {lab_pin.sym} 1180 -550 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1220 -520 0 0 {name=l62 lab=AVSS}
C {lab_pin.sym} 1220 -550 0 1 {name=l63 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -550 0 0 {name=CGP model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 -580 0 0 {name=l64 lab=CCP}
C {lab_pin.sym} 1360 -520 0 0 {name=l65 lab=AVSS}
T {1.4 pF behind 1 kOhm: the resistor's zero buys margin. A smaller
capacitor raises the loop gain at 15 MHz, which sets HD3, but lets
the gates move faster on a common-mode step (see CXP)} 1390 -590 0 0 0.2 0.2 {}
C {capa.sym} 1540 -550 0 0 {name=CwP2 m=1 value=10f}
C {lab_pin.sym} 1540 -580 0 0 {name=l66 lab=G1P}
C {lab_pin.sym} 1540 -520 0 0 {name=l67 lab=AVSS}
T {wire load estimate} 1560 -560 0 0 0.2 0.2 {}

T {FORCING BRANCH P} 1480 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M5P L=4 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M1P L=2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=M2P L=2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1520 -270 1520 -200 {lab=VA}
N 1520 -200 1520 -130 {lab=VA}
N 1720 -130 1720 -200 {lab=IOUTP}
C {lab_pin.sym} 1520 -200 0 1 {name=l68 lab=VA}
C {lab_pin.sym} 1520 -330 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l70 lab=AVDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1520 -70 0 0 {name=l72 lab=S1P}
C {lab_pin.sym} 1520 -100 0 1 {name=l73 lab=AVSS}
C {lab_pin.sym} 1720 -200 0 1 {name=l74 lab=IOUTP}
C {lab_pin.sym} 1720 -70 0 0 {name=l75 lab=S2P}
C {lab_pin.sym} 1720 -100 0 1 {name=l76 lab=AVSS}
T {105 uA, fixed; L=4 for flicker, gm/Id near 3.7} 1540 -360 0 0 0.2 0.2 {}
T {L=2: a quarter of the gate of L=4, so the loop has twice the
gain at 15 MHz. 1 kOhm in the source holds its share at the pins
to 5.3 nV/rtHz at tt, 0.4 % of it flicker; W=36 keeps 50 mV over
Vdsat at 168 uA, ff, with VA at 0.725 V and S1 at 0.19 V} 1540 -60 0 0 0.2 0.2 {}
T {copy of M1 in a pair fed by MT2: it repeats
M1's difference current, while its common
mode stays at MT2's, so the common-mode
charge that M1 passes reaches cell 1 only
through the capacitance at S2} 1740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=M9P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 1 {name=l77 lab=VA}
C {lab_pin.sym} 1480 -550 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1520 -520 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} 1520 -550 0 1 {name=l80 lab=AVSS}
C {capa.sym} 1640 -250 0 0 {name=CwP1 m=1 value=20f}
N 1520 -200 1600 -200 {lab=VA}
N 1600 -200 1600 -290 {lab=VA}
N 1600 -290 1640 -290 {lab=VA}
N 1640 -290 1640 -280 {lab=VA}
C {lab_pin.sym} 1640 -220 0 0 {name=l81 lab=AVSS}

T {OTA N} 2800 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -250 0 1 {name=M6N L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -250 0 0 {name=M7N L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -100 0 1 {name=M3N L=0.35 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 -100 0 0 {name=M4N L=0.35 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 20 0 1 {name=MTN L=1 W=280 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2880 -220 2880 -180 {lab=DN}
N 2880 -180 2880 -130 {lab=DN}
N 2920 -250 2920 -180 {lab=DN}
N 2920 -180 2880 -180 {lab=DN}
N 2920 -250 2920 -320 {lab=DN}
N 2920 -320 2600 -320 {lab=DN}
N 2600 -320 2600 -250 {lab=DN}
N 2600 -250 2640 -250 {lab=DN}
N 2680 -220 2680 -180 {lab=G1N}
N 2680 -180 2680 -130 {lab=G1N}
N 2680 -180 2560 -180 {lab=G1N}
N 2560 -180 2560 -100 {lab=G1N}
N 2560 -100 2520 -100 {lab=G1N}
N 2520 -100 2520 -20 {lab=G1N}
N 2520 -20 2320 -20 {lab=G1N}
N 2320 -20 2320 -100 {lab=G1N}
N 2880 -70 2880 -10 {lab=TAILN}
N 2880 -10 2760 -10 {lab=TAILN}
N 2760 -10 2680 -10 {lab=TAILN}
N 2680 -10 2680 -70 {lab=TAILN}
C {lab_pin.sym} 2880 -280 0 1 {name=l82 lab=AVDD}
C {lab_pin.sym} 2880 -250 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 2680 -280 0 0 {name=l84 lab=AVDD}
C {lab_pin.sym} 2680 -250 0 0 {name=l85 lab=AVDD}
C {lab_pin.sym} 2920 -100 0 1 {name=l86 lab=VB}
C {lab_pin.sym} 2880 -100 0 1 {name=l87 lab=AVSS}
C {lab_pin.sym} 2640 -100 0 0 {name=l88 lab=GN}
C {lab_pin.sym} 2680 -100 0 0 {name=l89 lab=AVSS}
C {lab_pin.sym} 2800 20 0 1 {name=l90 lab=IBIAS}
C {lab_pin.sym} 2760 50 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 2760 20 0 0 {name=l92 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -550 0 0 {name=M10N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -580 0 0 {name=l254 lab=AVDD}
C {lab_pin.sym} 3220 -550 0 0 {name=l255 lab=EN}
C {lab_pin.sym} 3260 -520 0 0 {name=l256 lab=DN}
C {lab_pin.sym} 3260 -550 0 1 {name=l257 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -550 0 0 {name=M8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -580 0 0 {name=l93 lab=G1N}
C {lab_pin.sym} 2780 -550 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 2820 -520 0 0 {name=l95 lab=AVSS}
C {lab_pin.sym} 2820 -550 0 1 {name=l96 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -550 0 0 {name=CGN model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -580 0 0 {name=l97 lab=CCN}
C {lab_pin.sym} 2960 -520 0 0 {name=l98 lab=AVSS}
C {capa.sym} 3100 -550 0 0 {name=CwN2 m=1 value=10f}
C {lab_pin.sym} 3100 -580 0 0 {name=l99 lab=G1N}
C {lab_pin.sym} 3100 -520 0 0 {name=l100 lab=AVSS}

T {FORCING BRANCH N} 2280 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 1 {name=M5N L=4 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 1 {name=M1N L=2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -100 0 1 {name=M2N L=2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2480 -270 2480 -200 {lab=VB}
N 2480 -200 2480 -130 {lab=VB}
N 2280 -130 2280 -200 {lab=IOUTN}
C {lab_pin.sym} 2480 -200 0 0 {name=l101 lab=VB}
C {lab_pin.sym} 2480 -330 0 1 {name=l102 lab=AVDD}
C {lab_pin.sym} 2480 -300 0 0 {name=l103 lab=AVDD}
C {lab_pin.sym} 2520 -300 0 1 {name=l104 lab=VBP}
C {lab_pin.sym} 2480 -70 0 1 {name=l105 lab=S1N}
C {lab_pin.sym} 2480 -100 0 0 {name=l106 lab=AVSS}
C {lab_pin.sym} 2280 -200 0 0 {name=l107 lab=IOUTN}
C {lab_pin.sym} 2280 -70 0 1 {name=l108 lab=S2N}
C {lab_pin.sym} 2280 -100 0 0 {name=l109 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -550 0 0 {name=M9N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -580 0 1 {name=l110 lab=VB}
C {lab_pin.sym} 2480 -550 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 2520 -520 0 1 {name=l112 lab=AVSS}
C {lab_pin.sym} 2520 -550 0 1 {name=l113 lab=AVSS}
C {capa.sym} 2360 -250 0 0 {name=CwN1 m=1 value=20f}
N 2480 -200 2400 -200 {lab=VB}
N 2400 -200 2400 -290 {lab=VB}
N 2400 -290 2360 -290 {lab=VB}
N 2360 -290 2360 -280 {lab=VB}
C {lab_pin.sym} 2360 -220 0 0 {name=l114 lab=AVSS}

T {COMMON SOURCES} 1700 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 250 0 0 {name=RT[6:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l115 lab=S1,T[5:0]}
C {lab_pin.sym} 1600 280 0 0 {name=l116 lab=T[5:0],AVSS}
C {lab_pin.sym} 1580 250 0 0 {name=l117 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 250 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 220 0 0 {name=l118 lab=S1}
C {lab_pin.sym} 1760 280 0 0 {name=l119 lab=AVSS}
T {seven R_in units carry M5P + M5N, so S1 sits near
0.19 V as a ratio of res_high_po and VREF; CT holds
S1 while the forced nodes move in common mode} 1500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 250 0 0 {name=MT2 L=1 W=185 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 220 0 0 {name=l120 lab=S2}
C {lab_pin.sym} 2220 250 0 0 {name=l121 lab=IBIAS}
C {lab_pin.sym} 2260 280 0 0 {name=l122 lab=AVSS}
C {lab_pin.sym} 2260 250 0 1 {name=l123 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 250 0 0 {name=CXP model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 2740 220 0 0 {name=l240 lab=XP}
C {sky130_fd_pr/res_high_po_5p73.sym} 2740 170 0 0 {name=RXP L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2740 140 0 0 {name=l244 lab=G1P}
C {lab_pin.sym} 2720 170 0 0 {name=l246 lab=AVSS}
C {lab_pin.sym} 2740 280 0 0 {name=l241 lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 250 0 0 {name=CXN model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 220 0 0 {name=l242 lab=XN}
C {sky130_fd_pr/res_high_po_5p73.sym} 2880 170 0 0 {name=RXN L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 140 0 0 {name=l247 lab=G1N}
C {lab_pin.sym} 2860 170 0 0 {name=l249 lab=AVSS}
C {lab_pin.sym} 2880 280 0 0 {name=l243 lab=S2}
T {1.4 pF from each gate to S2. A common-mode step moves G1 and S2
together, and these supply S2's charge from the OTA instead of
through M2 into cell 1: 0.76 uA peak without them at tt, 0.18 uA
with them, for 10 mV in 1 ns. They cost a third of the loop gain.
Each behind 125 Ohm (one unit): a zero near 900 MHz that gives the
differential loop 2.5 degrees at its crossing (ff, -20 C, low passives:
44.3 to 47.0), while S2 follows G1 in common mode; 250 Ohm gave 5 degrees
but cost the stage's HD3 at ss 0.09 dB} 2700 310 0 0 0.2 0.2 {}
T {M2 pair tail, 4.63 x IBIAS: equal to M5P + M5N at tt,
so both pairs run at one current; wide for Vdsat
near 0.1 V at 0.19 V} 2300 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_5p73.sym} 1500 480 0 0 {name=RS1P[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 450 0 0 {name=l200 lab=S1P,Q1P[6:0]}
C {lab_pin.sym} 1500 510 0 0 {name=l201 lab=Q1P[6:0],S1}
C {lab_pin.sym} 1480 480 0 0 {name=l202 lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1660 480 0 0 {name=RS1N[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 450 0 0 {name=l203 lab=S1N,Q1N[6:0]}
C {lab_pin.sym} 1660 510 0 0 {name=l204 lab=Q1N[6:0],S1}
C {lab_pin.sym} 1640 480 0 0 {name=l205 lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 480 0 0 {name=RS2P[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 450 0 0 {name=l206 lab=S2P,Q2P[6:0]}
C {lab_pin.sym} 1820 510 0 0 {name=l207 lab=Q2P[6:0],S2}
C {lab_pin.sym} 1800 480 0 0 {name=l208 lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1980 480 0 0 {name=RS2N[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 450 0 0 {name=l209 lab=S2N,Q2N[6:0]}
C {lab_pin.sym} 1980 510 0 0 {name=l210 lab=Q2N[6:0],S2}
C {lab_pin.sym} 1960 480 0 0 {name=l211 lab=AVSS}
T {SOURCE DEGENERATION} 1500 380 0 0 0.4 0.4 {}
T {eight R_in units (1 kOhm) under each of M1 and M2, equal on both
so M2 still copies M1 1:1; they take the noise of M1 and M2 from
7.8 to 4.9 nV/rtHz each at the pins, tt} 1480 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_5p73.sym} 1360 -640 0 0 {name=RCP[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -670 0 0 {name=l220 lab=G1P,KCP[6:0]}
C {lab_pin.sym} 1360 -610 0 0 {name=l221 lab=KCP[6:0],CCP}
C {lab_pin.sym} 1340 -640 0 0 {name=l222 lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2960 -640 0 0 {name=RCN[7:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2960 -670 0 0 {name=l224 lab=G1N,KCN[6:0]}
C {lab_pin.sym} 2960 -610 0 0 {name=l225 lab=KCN[6:0],CCN}
C {lab_pin.sym} 2940 -640 0 0 {name=l226 lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 -620 0 0 {name=RG L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 -650 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 2440 -590 0 0 {name=l231 lab=TG}
C {lab_pin.sym} 2420 -620 0 0 {name=l232 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -520 0 0 {name=MG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -550 0 1 {name=l233 lab=TG}
C {lab_pin.sym} 2420 -520 0 0 {name=l234 lab=FAST}
C {lab_pin.sym} 2460 -490 0 1 {name=l235 lab=ENB}
C {lab_pin.sym} 2460 -520 0 1 {name=l236 lab=AVSS}
T {The triode gates hang on ENB through 36 kOhm, so they follow
a common-mode step at the forced nodes instead of drawing
5 uA of gate charge through M1. MG ties them to ENB while
FAST is high, so they reach AVSS early in the wake-up.} 2600 -600 0 0 0.2 0.2 {}

T {R_IN, TRIODE AND FLATNESS ZERO} 1800 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 -760 0 0 {name=RA[15:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -790 0 0 {name=l124 lab=VA,RA[14:0]}
C {lab_pin.sym} 1900 -730 0 0 {name=l125 lab=RA[14:0],RA}
C {lab_pin.sym} 1880 -760 0 0 {name=l126 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -760 0 0 {name=MR1[11:0] L=0.35 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -790 0 0 {name=l127 lab=RC}
C {lab_pin.sym} 2040 -730 0 0 {name=l128 lab=RA}
C {lab_pin.sym} 2000 -760 0 0 {name=l129 lab=TG}
C {lab_pin.sym} 2040 -760 0 1 {name=l130 lab=RC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -760 0 0 {name=MR2[11:0] L=0.35 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -790 0 0 {name=l131 lab=RC}
C {lab_pin.sym} 2180 -730 0 0 {name=l132 lab=RB}
C {lab_pin.sym} 2140 -760 0 0 {name=l133 lab=TG}
C {lab_pin.sym} 2180 -760 0 1 {name=l134 lab=RC}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 -760 0 0 {name=RB[15:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -790 0 0 {name=l135 lab=VB,RB[14:0]}
C {lab_pin.sym} 2300 -730 0 0 {name=l136 lab=RB[14:0],RB}
C {lab_pin.sym} 2280 -760 0 0 {name=l137 lab=AVSS}
T {R_in: 2 x 16 units of R_out's segment, 4 kOhm; triode pair 0.5 %
at tt, n-well on RC, gate at ENB (AVSS on, AVDD in PD)} 1800 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -760 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -790 0 0 {name=l138 lab=RC}
C {lab_pin.sym} 2420 -760 0 0 {name=l139 lab=ENB}
C {lab_pin.sym} 2460 -730 0 0 {name=l140 lab=AVSS}
C {lab_pin.sym} 2460 -760 0 1 {name=l141 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -760 0 0 {name=CA[1:0] model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2580 -790 0 0 {name=l142 lab=RA}
C {lab_pin.sym} 2580 -730 0 0 {name=l143 lab=VINP,VINN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 -760 0 0 {name=CB[1:0] model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 -790 0 0 {name=l144 lab=RB}
C {lab_pin.sym} 2680 -730 0 0 {name=l145 lab=VINP,VINN}
T {common-mode conductance for the input loop, 4.7 pF per
side, split between VINP and VINN: a common-mode step at
the pins moves both plates, so it draws no charge through
M1, while for the loop the pins are AC ground} 2540 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 -1000 0 0 {name=RZA[15:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -1030 0 0 {name=l146 lab=VA,ZA[14:0]}
C {lab_pin.sym} 1900 -970 0 0 {name=l147 lab=ZA[14:0],ZA}
C {lab_pin.sym} 1880 -1000 0 0 {name=l148 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1000 0 0 {name=CF model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1030 0 0 {name=l149 lab=ZA}
C {lab_pin.sym} 2100 -970 0 0 {name=l150 lab=ZB}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 -1000 0 0 {name=RZB[15:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -1030 0 0 {name=l151 lab=VB,ZB[14:0]}
C {lab_pin.sym} 2300 -970 0 0 {name=l152 lab=ZB[14:0],ZB}
C {lab_pin.sym} 2280 -1000 0 0 {name=l153 lab=AVSS}
T {flatness zero: CF = 0.35 pF (13 x 13 um) in series with R_z = R_in. With the
loop's own rise the stage gains 0.41 dB from 2 to 15 MHz at tt (0.57 at ss, 0.29 at
ff), against 0.38, 0.53 and 0.27 dB of droop from the tap-to-load pole; both follow
res_high_po. R_z keeps the forced node at R_in/4 or more: a plain 0.4 pF across
R_in cost the loop 18 degrees} 1800 -1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -180 0 1 {name=l154 lab=G1P}
C {lab_pin.sym} 2560 -180 0 0 {name=l155 lab=G1N}
C {lab_pin.sym} 1080 -180 0 0 {name=l156 lab=DP}
C {lab_pin.sym} 2920 -180 0 1 {name=l157 lab=DN}
C {lab_pin.sym} 1240 -10 0 1 {name=l158 lab=TAILP}
C {lab_pin.sym} 2760 -10 0 0 {name=l159 lab=TAILN}
N 2740 200 2740 220 {lab=XP}
N 2880 200 2880 220 {lab=XN}
