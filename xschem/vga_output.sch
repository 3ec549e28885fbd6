v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1800 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -1400 -1760 0 1 {name=p2 lab=AVSS}
C {iopin.sym} -100 -1600 0 1 {name=p3 lab=INP}
C {iopin.sym} -100 1600 0 1 {name=p4 lab=INN}
C {iopin.sym} 500 -1600 0 0 {name=p5 lab=VOUTP}
C {iopin.sym} 500 1620 0 0 {name=p6 lab=VOUTN}
C {iopin.sym} -1400 -1720 0 1 {name=p7 lab=IBIAS}
C {iopin.sym} -1400 -1680 0 1 {name=p8 lab=TAP0}
C {iopin.sym} -1400 -1640 0 1 {name=p9 lab=TAP1}
C {iopin.sym} -1400 -1600 0 1 {name=p10 lab=TAP2}
C {iopin.sym} -1400 -1560 0 1 {name=p11 lab=TAP3}
C {iopin.sym} -1400 -1520 0 1 {name=p12 lab=TAP4}
C {iopin.sym} -1400 -1480 0 1 {name=p13 lab=TAP5}
C {iopin.sym} -1400 -1440 0 1 {name=p14 lab=CLAMP}
C {iopin.sym} -1400 -1400 0 1 {name=p15 lab=FAST}
C {iopin.sym} -1400 -1360 0 1 {name=p16 lab=EN}
C {iopin.sym} -1400 -1320 0 1 {name=p17 lab=ENB}
T {STRING, TAPS AND LOADS} -300 -1900 0 0 0.5 0.5 {}
T {Unit res_high_po_5p73 L=0.92, the unit of R_in (32 units).
Tap positions in units from the centre come from
python3 xschem/calc/output_string.py
(0 to 5 dB less 0.06 dB, fractions as units in parallel).} -700 -80 0 0 0.25 0.25 {}
T {centre VCM: the CMFB senses here} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -40 0 0 {name=R1P[14:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -10 0 0 {name=lR1P_m sig_type=std_logic lab=VCM,SPA[13:0]}
C {lab_pin.sym} 0 -70 0 0 {name=lR1P_p sig_type=std_logic lab=SPA[13:0],SPB}
T {15 units in series} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -120 0 0 {name=R2P[1:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=lR2P_m sig_type=std_logic lab=SPB}
T {1/2} 30 -130 0 0 0.2 0.2 {}
N 0 -150 0 -170 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=R3P[2:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/3} 30 -210 0 0 0.2 0.2 {}
N 0 -230 0 -250 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -280 0 0 {name=R4PA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -310 0 -330 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -360 0 0 {name=R4PB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -390 0 -410 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -440 0 0 {name=R5PA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -470 0 -490 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -520 0 0 {name=R5PB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -550 0 -570 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -600 0 0 {name=R6P[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/5} 30 -610 0 0 0.2 0.2 {}
N 0 -630 0 -650 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -680 0 0 {name=R7PA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -710 0 -730 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -760 0 0 {name=R7PB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -790 0 -810 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -840 0 0 {name=R8P[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/5} 30 -850 0 0 0.2 0.2 {}
N 0 -870 0 -890 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -920 0 0 {name=R9P[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/5} 30 -930 0 0 0.2 0.2 {}
N 0 -950 0 -970 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1000 0 0 {name=R10PA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -1030 0 -1050 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1080 0 0 {name=R10PB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -1110 0 -1130 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1160 0 0 {name=R11P[1:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/2} 30 -1170 0 0 0.2 0.2 {}
N 0 -1190 0 -1210 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1240 0 0 {name=R12P[3:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
T {1/4} 30 -1250 0 0 0.2 0.2 {}
N 0 -1270 0 -1290 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1320 0 0 {name=R13PA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -1350 0 -1370 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1400 0 0 {name=R13PB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -1430 0 -1450 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -1480 0 0 {name=R13PC L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -1510 0 -1600 {}
N 0 -1600 -100 -1600 {}
N -20 -40 -20 -120 {}
N -20 -120 -20 -200 {}
N -20 -200 -20 -280 {}
N -20 -280 -20 -360 {}
N -20 -360 -20 -440 {}
N -20 -440 -20 -520 {}
N -20 -520 -20 -600 {}
N -20 -600 -20 -680 {}
N -20 -680 -20 -760 {}
N -20 -760 -20 -840 {}
N -20 -840 -20 -920 {}
N -20 -920 -20 -1000 {}
N -20 -1000 -20 -1080 {}
N -20 -1080 -20 -1160 {}
N -20 -1160 -20 -1240 {}
N -20 -1240 -20 -1320 {}
N -20 -1320 -20 -1400 {}
N -20 -1400 -20 -1480 {}
C {lab_pin.sym} -20 -40 0 1 {name=lRP_b sig_type=std_logic lab=AVSS}
T {TAP SWITCHES: nfet_01v8_lvt 6/0.15 and pfet_01v8_lvt 16/0.35.
Low-Vt, and each PMOS has its n-well on its tap, so both keep overdrive
at ss, -20 C, 1.71 V and their sum stays flat over the swing (HD3 into
the 0.5 pF load). Larger would add port capacitance against the pole.} 440 -1880 0 0 0.25 0.25 {}
N 0 -230 100 -230 {}
N 100 -230 220 -230 {}
N 220 -230 320 -230 {}
C {lab_pin.sym} 100 -230 0 0 {name=lTP0 sig_type=std_logic lab=TP0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MSP0 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -200 0 1 {name=lMSP0_g sig_type=std_logic lab=GN[0]}
C {lab_pin.sym} 220 -200 0 0 {name=lMSP0_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MTP0 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -200 0 1 {name=lMTP0_g sig_type=std_logic lab=GP[0]}
C {lab_pin.sym} 320 -200 0 0 {name=lMTP0_b sig_type=std_logic lab=TP0}
N 220 -170 320 -170 {}
N 320 -170 400 -170 {}
N 0 -390 100 -390 {}
N 100 -390 220 -390 {}
N 220 -390 320 -390 {}
C {lab_pin.sym} 100 -390 0 0 {name=lTP1 sig_type=std_logic lab=TP1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -360 0 0 {name=MSP1 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -360 0 1 {name=lMSP1_g sig_type=std_logic lab=GN[1]}
C {lab_pin.sym} 220 -360 0 0 {name=lMSP1_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -360 0 0 {name=MTP1 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -360 0 1 {name=lMTP1_g sig_type=std_logic lab=GP[1]}
C {lab_pin.sym} 320 -360 0 0 {name=lMTP1_b sig_type=std_logic lab=TP1}
N 220 -330 320 -330 {}
N 320 -330 400 -330 {}
N 0 -630 100 -630 {}
N 100 -630 220 -630 {}
N 220 -630 320 -630 {}
C {lab_pin.sym} 100 -630 0 0 {name=lTP2 sig_type=std_logic lab=TP2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MSP2 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -600 0 1 {name=lMSP2_g sig_type=std_logic lab=GN[2]}
C {lab_pin.sym} 220 -600 0 0 {name=lMSP2_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MTP2 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -600 0 1 {name=lMTP2_g sig_type=std_logic lab=GP[2]}
C {lab_pin.sym} 320 -600 0 0 {name=lMTP2_b sig_type=std_logic lab=TP2}
N 220 -570 320 -570 {}
N 320 -570 400 -570 {}
N 0 -950 100 -950 {}
N 100 -950 220 -950 {}
N 220 -950 320 -950 {}
C {lab_pin.sym} 100 -950 0 0 {name=lTP3 sig_type=std_logic lab=TP3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -920 0 0 {name=MSP3 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -920 0 1 {name=lMSP3_g sig_type=std_logic lab=GN[3]}
C {lab_pin.sym} 220 -920 0 0 {name=lMSP3_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -920 0 0 {name=MTP3 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -920 0 1 {name=lMTP3_g sig_type=std_logic lab=GP[3]}
C {lab_pin.sym} 320 -920 0 0 {name=lMTP3_b sig_type=std_logic lab=TP3}
N 220 -890 320 -890 {}
N 320 -890 400 -890 {}
N 0 -1270 100 -1270 {}
N 100 -1270 220 -1270 {}
N 220 -1270 320 -1270 {}
C {lab_pin.sym} 100 -1270 0 0 {name=lTP4 sig_type=std_logic lab=TP4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1240 0 0 {name=MSP4 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -1240 0 1 {name=lMSP4_g sig_type=std_logic lab=GN[4]}
C {lab_pin.sym} 220 -1240 0 0 {name=lMSP4_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1240 0 0 {name=MTP4 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -1240 0 1 {name=lMTP4_g sig_type=std_logic lab=GP[4]}
C {lab_pin.sym} 320 -1240 0 0 {name=lMTP4_b sig_type=std_logic lab=TP4}
N 220 -1210 320 -1210 {}
N 320 -1210 400 -1210 {}
N 0 -1510 220 -1510 {}
N 220 -1510 320 -1510 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1480 0 0 {name=MSP5 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -1480 0 1 {name=lMSP5_g sig_type=std_logic lab=GN[5]}
C {lab_pin.sym} 220 -1480 0 0 {name=lMSP5_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1480 0 0 {name=MTP5 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -1480 0 1 {name=lMTP5_g sig_type=std_logic lab=GP[5]}
C {lab_pin.sym} 320 -1480 0 0 {name=lMTP5_b sig_type=std_logic lab=INP}
N 220 -1450 320 -1450 {}
N 320 -1450 400 -1450 {}
N 400 -1450 400 -1210 {}
N 400 -1210 400 -890 {}
N 400 -890 400 -570 {}
N 400 -570 400 -330 {}
N 400 -330 400 -170 {}
N 400 -1450 400 -1600 {}
N 400 -1600 500 -1600 {}
C {capa.sym} 480 -1400 0 0 {name=CWOUTP m=1 value=15f}
C {lab_pin.sym} 480 -1430 0 0 {name=lCWOUTP_p sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 480 -1370 0 0 {name=lCWOUTP sig_type=std_logic lab=AVSS}
T {wire to the ADC driver, estimated} 500 -1400 0 0 0.2 0.2 {}
N 0 -1510 -280 -1510 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1480 0 0 {name=MKP L=0.5 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -1480 0 1 {name=lMKP_g sig_type=std_logic lab=VCASN}
C {lab_pin.sym} -280 -1480 0 0 {name=lMKP_b sig_type=std_logic lab=AVSS}
N -280 -1450 -280 -1440 {}
N -280 -1440 -280 -1430 {}
C {lab_pin.sym} -280 -1440 0 1 {name=lXLP sig_type=std_logic lab=XLP}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1400 0 0 {name=MLP[7:0] L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -1400 0 1 {name=lMLP_g sig_type=std_logic lab=DP}
C {lab_pin.sym} -280 -1400 0 0 {name=lMLP_b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -280 -1370 0 0 {name=lMLP_s sig_type=std_logic lab=AVSS}
T {load: eight units of MDP, 95 uA,
Vds - Vdsat near 0.1 V; cascode
keeps its drain flat at the string end} -640 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 40 0 0 {name=R1N[14:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 0 0 {name=lR1N_p sig_type=std_logic lab=VCM,SNA[13:0]}
C {lab_pin.sym} 0 70 0 0 {name=lR1N_m sig_type=std_logic lab=SNA[13:0],SNB}
T {15 units in series} 30 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 120 0 0 {name=R2N[1:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=lR2N_p sig_type=std_logic lab=SNB}
N 0 150 0 170 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=R3N[2:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 230 0 250 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 280 0 0 {name=R4NA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 310 0 330 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 360 0 0 {name=R4NB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 390 0 410 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 440 0 0 {name=R5NA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 470 0 490 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 520 0 0 {name=R5NB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 550 0 570 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R6N[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 630 0 650 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 680 0 0 {name=R7NA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 710 0 730 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 760 0 0 {name=R7NB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 790 0 810 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 840 0 0 {name=R8N[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 870 0 890 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 920 0 0 {name=R9N[4:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 950 0 970 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1000 0 0 {name=R10NA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1030 0 1050 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1080 0 0 {name=R10NB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1110 0 1130 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1160 0 0 {name=R11N[1:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1190 0 1210 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1240 0 0 {name=R12N[3:0] L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1270 0 1290 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1320 0 0 {name=R13NA L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1350 0 1370 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1400 0 0 {name=R13NB L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1430 0 1450 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1480 0 0 {name=R13NC L=0.92 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 1510 0 1600 {}
N 0 1600 -100 1600 {}
N -20 40 -20 120 {}
N -20 120 -20 200 {}
N -20 200 -20 280 {}
N -20 280 -20 360 {}
N -20 360 -20 440 {}
N -20 440 -20 520 {}
N -20 520 -20 600 {}
N -20 600 -20 680 {}
N -20 680 -20 760 {}
N -20 760 -20 840 {}
N -20 840 -20 920 {}
N -20 920 -20 1000 {}
N -20 1000 -20 1080 {}
N -20 1080 -20 1160 {}
N -20 1160 -20 1240 {}
N -20 1240 -20 1320 {}
N -20 1320 -20 1400 {}
N -20 1400 -20 1480 {}
C {lab_pin.sym} -20 40 0 1 {name=lRN_b sig_type=std_logic lab=AVSS}
N 0 230 100 230 {}
N 100 230 220 230 {}
N 220 230 320 230 {}
C {lab_pin.sym} 100 230 0 0 {name=lTN0 sig_type=std_logic lab=TN0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MSN0 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 260 0 1 {name=lMSN0_g sig_type=std_logic lab=GN[0]}
C {lab_pin.sym} 220 260 0 0 {name=lMSN0_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MTN0 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=lMTN0_g sig_type=std_logic lab=GP[0]}
C {lab_pin.sym} 320 260 0 0 {name=lMTN0_b sig_type=std_logic lab=TN0}
N 220 290 320 290 {}
N 320 290 400 290 {}
N 0 390 100 390 {}
N 100 390 220 390 {}
N 220 390 320 390 {}
C {lab_pin.sym} 100 390 0 0 {name=lTN1 sig_type=std_logic lab=TN1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=MSN1 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 420 0 1 {name=lMSN1_g sig_type=std_logic lab=GN[1]}
C {lab_pin.sym} 220 420 0 0 {name=lMSN1_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 420 0 0 {name=MTN1 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 420 0 1 {name=lMTN1_g sig_type=std_logic lab=GP[1]}
C {lab_pin.sym} 320 420 0 0 {name=lMTN1_b sig_type=std_logic lab=TN1}
N 220 450 320 450 {}
N 320 450 400 450 {}
N 0 630 100 630 {}
N 100 630 220 630 {}
N 220 630 320 630 {}
C {lab_pin.sym} 100 630 0 0 {name=lTN2 sig_type=std_logic lab=TN2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 660 0 0 {name=MSN2 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 660 0 1 {name=lMSN2_g sig_type=std_logic lab=GN[2]}
C {lab_pin.sym} 220 660 0 0 {name=lMSN2_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 660 0 0 {name=MTN2 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 660 0 1 {name=lMTN2_g sig_type=std_logic lab=GP[2]}
C {lab_pin.sym} 320 660 0 0 {name=lMTN2_b sig_type=std_logic lab=TN2}
N 220 690 320 690 {}
N 320 690 400 690 {}
N 0 950 100 950 {}
N 100 950 220 950 {}
N 220 950 320 950 {}
C {lab_pin.sym} 100 950 0 0 {name=lTN3 sig_type=std_logic lab=TN3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=MSN3 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 980 0 1 {name=lMSN3_g sig_type=std_logic lab=GN[3]}
C {lab_pin.sym} 220 980 0 0 {name=lMSN3_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 980 0 0 {name=MTN3 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 980 0 1 {name=lMTN3_g sig_type=std_logic lab=GP[3]}
C {lab_pin.sym} 320 980 0 0 {name=lMTN3_b sig_type=std_logic lab=TN3}
N 220 1010 320 1010 {}
N 320 1010 400 1010 {}
N 0 1270 100 1270 {}
N 100 1270 220 1270 {}
N 220 1270 320 1270 {}
C {lab_pin.sym} 100 1270 0 0 {name=lTN4 sig_type=std_logic lab=TN4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MSN4 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1300 0 1 {name=lMSN4_g sig_type=std_logic lab=GN[4]}
C {lab_pin.sym} 220 1300 0 0 {name=lMSN4_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MTN4 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1300 0 1 {name=lMTN4_g sig_type=std_logic lab=GP[4]}
C {lab_pin.sym} 320 1300 0 0 {name=lMTN4_b sig_type=std_logic lab=TN4}
N 220 1330 320 1330 {}
N 320 1330 400 1330 {}
N 0 1510 220 1510 {}
N 220 1510 320 1510 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1540 0 0 {name=MSN5 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1540 0 1 {name=lMSN5_g sig_type=std_logic lab=GN[5]}
C {lab_pin.sym} 220 1540 0 0 {name=lMSN5_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1540 0 0 {name=MTN5 L=0.35 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1540 0 1 {name=lMTN5_g sig_type=std_logic lab=GP[5]}
C {lab_pin.sym} 320 1540 0 0 {name=lMTN5_b sig_type=std_logic lab=INN}
N 220 1570 320 1570 {}
N 320 1570 400 1570 {}
N 400 290 400 450 {}
N 400 450 400 690 {}
N 400 690 400 1010 {}
N 400 1010 400 1330 {}
N 400 1330 400 1570 {}
N 400 1570 400 1620 {}
N 400 1620 500 1620 {}
C {capa.sym} 480 1400 0 0 {name=CWOUTN m=1 value=15f}
C {lab_pin.sym} 480 1370 0 0 {name=lCWOUTN_p sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 480 1430 0 0 {name=lCWOUTN_m sig_type=std_logic lab=AVSS}
N 0 1510 -280 1510 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1540 0 0 {name=MKN L=0.5 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1540 0 1 {name=lMKN_g sig_type=std_logic lab=VCASN}
C {lab_pin.sym} -280 1540 0 0 {name=lMKN_b sig_type=std_logic lab=AVSS}
N -280 1570 -280 1580 {}
N -280 1580 -280 1590 {}
C {lab_pin.sym} -280 1580 0 1 {name=lXLN sig_type=std_logic lab=XLN}
C {sky130_fd_pr/nfet_01v8.sym} -300 1620 0 0 {name=MLN[7:0] L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1620 0 1 {name=lMLN_g sig_type=std_logic lab=DN}
C {lab_pin.sym} -280 1620 0 0 {name=lMLN_b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -280 1650 0 0 {name=lMLN_s sig_type=std_logic lab=AVSS}
T {BIAS AND POWER-DOWN} 940 -1800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1700 0 0 {name=MB[9:0] L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1730 0 0 {name=lMB_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 980 -1700 0 1 {name=lMB_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 -1670 0 0 {name=lMB_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 -1700 0 0 {name=lMB_b sig_type=std_logic lab=AVSS}
T {50 uA in ten 5 uA units} 940 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1700 0 0 {name=MBPD L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1730 0 0 {name=lMBPD_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1180 -1700 0 1 {name=lMBPD_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -1670 0 0 {name=lMBPD_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 -1700 0 0 {name=lMBPD_b sig_type=std_logic lab=AVSS}
T {mirror off in PD} 1140 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1700 0 0 {name=MTC[3:0] L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1730 0 0 {name=lMTC_d sig_type=std_logic lab=TAILC}
C {lab_pin.sym} 1380 -1700 0 1 {name=lMTC_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 -1670 0 0 {name=lMTC_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1420 -1700 0 0 {name=lMTC_b sig_type=std_logic lab=AVSS}
T {CMFB tail 20 uA} 1340 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1700 0 0 {name=MNB L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1730 0 0 {name=lMNB_d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 -1700 0 1 {name=lMNB_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620 -1670 0 0 {name=lMNB_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 -1700 0 0 {name=lMNB_b sig_type=std_logic lab=AVSS}
T {5 uA into VBP} 1540 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1700 0 0 {name=MPB L=2 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -1730 0 0 {name=lMPB_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -1700 0 1 {name=lMPB_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -1670 0 0 {name=lMPB_d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -1700 0 0 {name=lMPB_b sig_type=std_logic lab=AVDD}
T {PMOS unit, 5 uA} 1740 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1700 0 0 {name=MPBPD L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1730 0 0 {name=lMPBPD_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -1700 0 1 {name=lMPBPD_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 -1670 0 0 {name=lMPBPD_d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 -1700 0 0 {name=lMPBPD_b sig_type=std_logic lab=AVDD}
T {PMOS sources off in PD} 1940 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1700 0 0 {name=MPC L=2 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -1730 0 0 {name=lMPC_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -1700 0 1 {name=lMPC_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 -1670 0 0 {name=lMPC_d sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 2220 -1700 0 0 {name=lMPC_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1700 0 0 {name=MCB L=2 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1730 0 0 {name=lMCB_d sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 2380 -1700 0 1 {name=lMCB_g sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 2420 -1670 0 0 {name=lMCB_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2420 -1700 0 0 {name=lMCB_b sig_type=std_logic lab=AVSS}
T {cascode gate: long and narrow, so the
loads keep Vds - Vdsat near 0.1 V} 2140 -1650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1700 0 0 {name=MPR L=2 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -1730 0 0 {name=lMPR_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2580 -1700 0 1 {name=lMPR_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -1670 0 0 {name=lMPR_d sig_type=std_logic lab=VREFT}
C {lab_pin.sym} 2620 -1700 0 0 {name=lMPR_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1700 0 0 {name=MRT L=1 W=30 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -1730 0 0 {name=lMRT_d sig_type=std_logic lab=VREFT}
C {lab_pin.sym} 2780 -1700 0 1 {name=lMRT_g sig_type=std_logic lab=VREFT}
C {lab_pin.sym} 2820 -1670 0 0 {name=lMRT_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2820 -1700 0 0 {name=lMRT_b sig_type=std_logic lab=AVSS}
T {trim reference: MM1 and MM3 at their current
density, so both pairs balance at VINT = VREFT
and the trim held on CI stays put when FAST falls} 2540 -1650 0 0 0.18 0.18 {}
T {VOCM DIVIDER} 940 -1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1300 0 0 {name=MVT L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1330 0 0 {name=lMVT_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -1300 0 1 {name=lMVT_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -1270 0 0 {name=lMVT_d sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1020 -1300 0 0 {name=lMVT_b sig_type=std_logic lab=AVDD}
T {opens the divider in PD} 940 -1250 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -1300 0 0 {name=RVT1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -1330 0 0 {name=lRVT1_p sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1200 -1270 0 0 {name=lRVT1_m sig_type=std_logic lab=VMIDT}
C {lab_pin.sym} 1180 -1300 0 1 {name=lRVT1_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -1300 0 0 {name=RVT0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -1330 0 0 {name=lRVT0_p sig_type=std_logic lab=VMIDT}
C {lab_pin.sym} 1300 -1270 0 0 {name=lRVT0_m sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1280 -1300 0 1 {name=lRVT0_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1300 0 0 {name=RVB1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1330 0 0 {name=lRVB1_p sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1400 -1270 0 0 {name=lRVB1_m sig_type=std_logic lab=VMIDB}
C {lab_pin.sym} 1380 -1300 0 1 {name=lRVB1_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -1300 0 0 {name=RVB0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -1330 0 0 {name=lRVB0_p sig_type=std_logic lab=VMIDB}
C {lab_pin.sym} 1500 -1270 0 0 {name=lRVB0_m sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 1480 -1300 0 1 {name=lRVB0_b sig_type=std_logic lab=AVSS}
T {four equal units, a few uA} 1160 -1250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1300 0 0 {name=MVB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1330 0 0 {name=lMVB_d sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 1680 -1300 0 1 {name=lMVB_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 -1270 0 0 {name=lMVB_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1720 -1300 0 0 {name=lMVB_b sig_type=std_logic lab=AVSS}
T {matches MVT, so VOCM stays centred} 1640 -1250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1300 0 0 {name=MVPD L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1330 0 0 {name=lMVPD_d sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1880 -1300 0 1 {name=lMVPD_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 -1270 0 0 {name=lMVPD_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1920 -1300 0 0 {name=lMVPD_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1300 0 0 {name=CVOCM model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1330 0 0 {name=lCVOCM_0 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2100 -1270 0 0 {name=lCVOCM_1 sig_type=std_logic lab=AVSS}
T {2 pF holds VOCM when the clamp closes} 2040 -1250 0 0 0.18 0.18 {}
T {CMFB} 940 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -900 0 0 {name=MC1 L=1 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 0 {name=lMC1_d sig_type=std_logic lab=PCM}
C {lab_pin.sym} 980 -900 0 1 {name=lMC1_g sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 -870 0 0 {name=lMC1_s sig_type=std_logic lab=TAILC}
C {lab_pin.sym} 1020 -900 0 0 {name=lMC1_b sig_type=std_logic lab=AVSS}
T {string centre against VOCM} 940 -850 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -900 0 0 {name=MC2 L=1 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=lMC2_d sig_type=std_logic lab=PCR}
C {lab_pin.sym} 1180 -900 0 1 {name=lMC2_g sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1220 -870 0 0 {name=lMC2_s sig_type=std_logic lab=TAILC}
C {lab_pin.sym} 1220 -900 0 0 {name=lMC2_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=MD1 L=1 W=3 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 0 {name=lMD1_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 -900 0 1 {name=lMD1_g sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1420 -870 0 0 {name=lMD1_d sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1420 -900 0 0 {name=lMD1_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=MD2 L=1 W=3 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 0 {name=lMD2_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -900 0 1 {name=lMD2_g sig_type=std_logic lab=PCR}
C {lab_pin.sym} 1620 -870 0 0 {name=lMD2_d sig_type=std_logic lab=PCR}
C {lab_pin.sym} 1620 -900 0 0 {name=lMD2_b sig_type=std_logic lab=AVDD}
T {MD2 keeps the pair's drains level} 1540 -850 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MPOP L=1 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=lMPOP_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -900 0 1 {name=lMPOP_g sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1820 -870 0 0 {name=lMPOP_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 1820 -900 0 0 {name=lMPOP_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -900 0 0 {name=MPON L=1 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 0 {name=lMPON_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -900 0 1 {name=lMPON_g sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2020 -870 0 0 {name=lMPON_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 2020 -900 0 0 {name=lMPON_b sig_type=std_logic lab=AVDD}
T {2/3 of MC1's current to each load
reference; the trim tail gives the rest} 1740 -850 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=MPCPD L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 0 {name=lMPCPD_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -900 0 1 {name=lMPCPD_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 -870 0 0 {name=lMPCPD_d sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2220 -900 0 0 {name=lMPCPD_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -900 0 0 {name=CCM model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -930 0 0 {name=lCCM_0 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2400 -870 0 0 {name=lCCM_1 sig_type=std_logic lab=AVSS}
T {CMFB compensation at the string centre,
which the differential signal leaves alone} 2340 -850 0 0 0.18 0.18 {}
T {LOAD REFERENCES} 940 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MKDP L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=lMKDP_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 980 -500 0 1 {name=lMKDP_g sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1020 -470 0 0 {name=lMKDP_s sig_type=std_logic lab=XDP}
C {lab_pin.sym} 1020 -500 0 0 {name=lMKDP_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MDP L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=lMDP_d sig_type=std_logic lab=XDP}
C {lab_pin.sym} 1180 -500 0 1 {name=lMDP_g sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 -470 0 0 {name=lMDP_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 -500 0 0 {name=lMDP_b sig_type=std_logic lab=AVSS}
T {one load unit under its own cascode,
so the 1:8 copy sees the loads' Vds} 940 -450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MKDN L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=lMKDN_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 1380 -500 0 1 {name=lMKDN_g sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1420 -470 0 0 {name=lMKDN_s sig_type=std_logic lab=XDN}
C {lab_pin.sym} 1420 -500 0 0 {name=lMKDN_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MDN L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=lMDN_d sig_type=std_logic lab=XDN}
C {lab_pin.sym} 1580 -500 0 1 {name=lMDN_g sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 -470 0 0 {name=lMDN_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 -500 0 0 {name=lMDN_b sig_type=std_logic lab=AVSS}
T {OFFSET SERVO} 940 -200 0 0 0.4 0.4 {}
T {Loop gain is R_string x trim gain x pair gm / CI, whatever the code: near 25 kHz with the slow tail, 5 to 6 MHz with FAST.} 1340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MSF L=2 W=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=lMSF_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -100 0 1 {name=lMSF_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -70 0 0 {name=lMSF_d sig_type=std_logic lab=FT}
C {lab_pin.sym} 1020 -100 0 0 {name=lMSF_b sig_type=std_logic lab=AVDD}
T {FAST tail 16 uA} 940 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MSFS L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=lMSFS_s sig_type=std_logic lab=FT}
C {lab_pin.sym} 1180 -100 0 1 {name=lMSFS_g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1220 -70 0 0 {name=lMSFS_d sig_type=std_logic lab=TAILF}
C {lab_pin.sym} 1220 -100 0 0 {name=lMSFS_b sig_type=std_logic lab=AVDD}
T {high-Vt switch: its leakage
stays far below the slow tail} 1140 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MSL2 L=20 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=lMSL2_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 -100 0 1 {name=lMSL2_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -70 0 0 {name=lMSL2_d sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1420 -100 0 0 {name=lMSL2_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=MSL1 L=20 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=lMSL1_s sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1580 -100 0 1 {name=lMSL1_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -70 0 0 {name=lMSL1_d sig_type=std_logic lab=SL0}
C {lab_pin.sym} 1620 -100 0 0 {name=lMSL1_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MSL0 L=20 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=lMSL0_s sig_type=std_logic lab=SL0}
C {lab_pin.sym} 1780 -100 0 1 {name=lMSL0_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -70 0 0 {name=lMSL0_d sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 1820 -100 0 0 {name=lMSL0_b sig_type=std_logic lab=AVDD}
T {slow tail, always on: three L=20 in series
because the models stop at L=20} 1340 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=MTT[1:0] L=2 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=lMTT_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -100 0 1 {name=lMTT_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 -70 0 0 {name=lMTT_d sig_type=std_logic lab=TT}
C {lab_pin.sym} 2020 -100 0 0 {name=lMTT_b sig_type=std_logic lab=AVDD}
T {trim tail 10 uA: +/-40 uA per load} 1940 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MFIP L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=lMFIP_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -100 0 1 {name=lMFIP_g sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2220 -70 0 0 {name=lMFIP_d sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2220 -100 0 0 {name=lMFIP_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MFIN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=lMFIN_d sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2380 -100 0 1 {name=lMFIN_g sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2420 -70 0 0 {name=lMFIN_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2420 -100 0 0 {name=lMFIN_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MI1P L=0.5 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=lMI1P_s sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 980 300 0 1 {name=lMI1P_g sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1020 330 0 0 {name=lMI1P_d sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1020 300 0 0 {name=lMI1P_b sig_type=std_logic lab=TAILS}
T {slow pair: senses the string at tap 0,
whose DC difference is a fixed part of the ends'} 940 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MI1N L=0.5 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=lMI1N_s sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 1180 300 0 1 {name=lMI1N_g sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1220 330 0 0 {name=lMI1N_d sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 300 0 0 {name=lMI1N_b sig_type=std_logic lab=TAILS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MM1 L=5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=lMM1_d sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1380 300 0 1 {name=lMM1_g sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1420 330 0 0 {name=lMM1_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1420 300 0 0 {name=lMM1_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MM2 L=5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=lMM2_d sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1580 300 0 1 {name=lMM2_g sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1620 330 0 0 {name=lMM2_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 300 0 0 {name=lMM2_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CI model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=lCI_0 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1800 330 0 0 {name=lCI_1 sig_type=std_logic lab=AVSS}
T {integrator, 2 pF: sets both corners
with the two tails} 1740 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MIPD L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=lMIPD_d sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1980 300 0 1 {name=lMIPD_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 330 0 0 {name=lMIPD_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 300 0 0 {name=lMIPD_b sig_type=std_logic lab=AVSS}
T {neutral in PD: VINT and VREFT
both at AVSS} 1940 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=MT2P L=1 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=lMT2P_s sig_type=std_logic lab=TT}
C {lab_pin.sym} 2180 300 0 1 {name=lMT2P_g sig_type=std_logic lab=VINT}
C {lab_pin.sym} 2220 330 0 0 {name=lMT2P_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 2220 300 0 0 {name=lMT2P_b sig_type=std_logic lab=TT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MT2N L=1 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=lMT2N_s sig_type=std_logic lab=TT}
C {lab_pin.sym} 2380 300 0 1 {name=lMT2N_g sig_type=std_logic lab=VREFT}
C {lab_pin.sym} 2420 330 0 0 {name=lMT2N_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 2420 300 0 0 {name=lMT2N_b sig_type=std_logic lab=TT}
T {trim pair into the load references} 2140 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=MI2P L=1 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=lMI2P_s sig_type=std_logic lab=TAILF}
C {lab_pin.sym} 2580 300 0 1 {name=lMI2P_g sig_type=std_logic lab=TP0}
C {lab_pin.sym} 2620 330 0 0 {name=lMI2P_d sig_type=std_logic lab=VINT}
C {lab_pin.sym} 2620 300 0 0 {name=lMI2P_b sig_type=std_logic lab=TAILF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MI2N L=1 W=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=lMI2N_s sig_type=std_logic lab=TAILF}
C {lab_pin.sym} 2780 300 0 1 {name=lMI2N_g sig_type=std_logic lab=TN0}
C {lab_pin.sym} 2820 330 0 0 {name=lMI2N_d sig_type=std_logic lab=MIRF}
C {lab_pin.sym} 2820 300 0 0 {name=lMI2N_b sig_type=std_logic lab=TAILF}
T {FAST pair beside the slow one, on the same
integrator; off, it loads VINT with leakage only} 2540 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MM3 L=1 W=48 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=lMM3_d sig_type=std_logic lab=MIRF}
C {lab_pin.sym} 2980 300 0 1 {name=lMM3_g sig_type=std_logic lab=MIRF}
C {lab_pin.sym} 3020 330 0 0 {name=lMM3_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3020 300 0 0 {name=lMM3_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MM4 L=1 W=48 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=lMM4_d sig_type=std_logic lab=VINT}
C {lab_pin.sym} 3180 300 0 1 {name=lMM4_g sig_type=std_logic lab=MIRF}
C {lab_pin.sym} 3220 330 0 0 {name=lMM4_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3220 300 0 0 {name=lMM4_b sig_type=std_logic lab=AVSS}
T {W/L 570 times MM1's, the ratio of the tails} 2940 350 0 0 0.18 0.18 {}
T {TAP CONTROL} 940 600 0 0 0.4 0.4 {}
T {RUN = EN and not CLAMP; a tap conducts when TAPn and RUN} 940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MRA L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=lMRA_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 700 0 1 {name=lMRA_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1020 730 0 0 {name=lMRA_d sig_type=std_logic lab=RX}
C {lab_pin.sym} 1020 700 0 0 {name=lMRA_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MRB L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lMRB_s sig_type=std_logic lab=RX}
C {lab_pin.sym} 1180 700 0 1 {name=lMRB_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 730 0 0 {name=lMRB_d sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 700 0 0 {name=lMRB_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MRC L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=lMRC_d sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 700 0 1 {name=lMRC_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 730 0 0 {name=lMRC_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1420 700 0 0 {name=lMRC_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MRD L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=lMRD_d sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1580 700 0 1 {name=lMRD_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 730 0 0 {name=lMRD_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 700 0 0 {name=lMRD_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MCIP L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=lMCIP_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 700 0 1 {name=lMCIP_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1820 730 0 0 {name=lMCIP_d sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1820 700 0 0 {name=lMCIP_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MCIN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=lMCIN_d sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1980 700 0 1 {name=lMCIN_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 2020 730 0 0 {name=lMCIN_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 700 0 0 {name=lMCIN_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MGA[5:0] L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=lMGA_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 1100 0 1 {name=lMGA_g sig_type=std_logic lab=TAP5,TAP4,TAP3,TAP2,TAP1,TAP0}
C {lab_pin.sym} 1020 1130 0 0 {name=lMGA_d sig_type=std_logic lab=GP[5:0]}
C {lab_pin.sym} 1020 1100 0 0 {name=lMGA_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MGB[5:0] L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=lMGB_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 1100 0 1 {name=lMGB_g sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 1130 0 0 {name=lMGB_d sig_type=std_logic lab=GP[5:0]}
C {lab_pin.sym} 1220 1100 0 0 {name=lMGB_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MGC[5:0] L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=lMGC_d sig_type=std_logic lab=GP[5:0]}
C {lab_pin.sym} 1380 1100 0 1 {name=lMGC_g sig_type=std_logic lab=TAP5,TAP4,TAP3,TAP2,TAP1,TAP0}
C {lab_pin.sym} 1420 1130 0 0 {name=lMGC_s sig_type=std_logic lab=GX[5:0]}
C {lab_pin.sym} 1420 1100 0 0 {name=lMGC_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MGD[5:0] L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=lMGD_d sig_type=std_logic lab=GX[5:0]}
C {lab_pin.sym} 1580 1100 0 1 {name=lMGD_g sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1620 1130 0 0 {name=lMGD_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 1100 0 0 {name=lMGD_b sig_type=std_logic lab=AVSS}
T {NAND of TAPn and RUN drives the switch PMOS} 940 1150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MGE[5:0] L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=lMGE_s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 1100 0 1 {name=lMGE_g sig_type=std_logic lab=GP[5:0]}
C {lab_pin.sym} 1820 1130 0 0 {name=lMGE_d sig_type=std_logic lab=GN[5:0]}
C {lab_pin.sym} 1820 1100 0 0 {name=lMGE_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MGF[5:0] L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=lMGF_d sig_type=std_logic lab=GN[5:0]}
C {lab_pin.sym} 1980 1100 0 1 {name=lMGF_g sig_type=std_logic lab=GP[5:0]}
C {lab_pin.sym} 2020 1130 0 0 {name=lMGF_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 1100 0 0 {name=lMGF_b sig_type=std_logic lab=AVSS}
T {inverter drives the switch NMOS} 1740 1150 0 0 0.18 0.18 {}
T {CLAMP AND POWER-DOWN} 940 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MQP L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=lMQP_d sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 980 1500 0 1 {name=lMQP_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1020 1530 0 0 {name=lMQP_s sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1020 1500 0 0 {name=lMQP_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MQPP L=0.35 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=lMQPP_s sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1180 1500 0 1 {name=lMQPP_g sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1220 1530 0 0 {name=lMQPP_d sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1220 1500 0 0 {name=lMQPP_b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MQN L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=lMQN_d sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1380 1500 0 1 {name=lMQN_g sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 1530 0 0 {name=lMQN_s sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1420 1500 0 0 {name=lMQN_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MQNP L=0.35 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=lMQNP_s sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1580 1500 0 1 {name=lMQNP_g sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1620 1530 0 0 {name=lMQNP_d sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1620 1500 0 0 {name=lMQNP_b sig_type=std_logic lab=AVDD}
T {clamp ties only the ports; the string stays free} 940 1550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MOP L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=lMOP_d sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1780 1500 0 1 {name=lMOP_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 1530 0 0 {name=lMOP_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1820 1500 0 0 {name=lMOP_b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MON L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=lMON_d sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1980 1500 0 1 {name=lMON_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1530 0 0 {name=lMON_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 1500 0 0 {name=lMON_b sig_type=std_logic lab=AVSS}
T {outputs to AVSS in PD} 1740 1550 0 0 0.18 0.18 {}
C {lab_pin.sym} 0 -170 0 1 {name=lSPC sig_type=std_logic lab=SPC}
C {lab_pin.sym} 0 -570 0 1 {name=lSPF sig_type=std_logic lab=SPF}
C {lab_pin.sym} 0 -810 0 1 {name=lSPH sig_type=std_logic lab=SPH}
C {lab_pin.sym} 0 -890 0 1 {name=lSPI sig_type=std_logic lab=SPI}
C {lab_pin.sym} 0 -1130 0 1 {name=lSPK sig_type=std_logic lab=SPK}
C {lab_pin.sym} 0 -1210 0 1 {name=lSPL sig_type=std_logic lab=SPL}
C {lab_pin.sym} 0 170 0 1 {name=lSNC sig_type=std_logic lab=SNC}
C {lab_pin.sym} 0 570 0 1 {name=lSNF sig_type=std_logic lab=SNF}
C {lab_pin.sym} 0 810 0 1 {name=lSNH sig_type=std_logic lab=SNH}
C {lab_pin.sym} 0 890 0 1 {name=lSNI sig_type=std_logic lab=SNI}
C {lab_pin.sym} 0 1130 0 1 {name=lSNK sig_type=std_logic lab=SNK}
C {lab_pin.sym} 0 1210 0 1 {name=lSNL sig_type=std_logic lab=SNL}
