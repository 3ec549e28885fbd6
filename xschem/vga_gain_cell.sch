v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -600 -760 0 0 {name=p_avss lab=AVSS}
C {iopin.sym} -600 -720 0 0 {name=p_inp lab=INP}
C {iopin.sym} -600 -680 0 0 {name=p_inn lab=INN}
C {iopin.sym} -600 -640 0 0 {name=p_outp lab=OUTP}
C {iopin.sym} -600 -600 0 0 {name=p_outn lab=OUTN}
C {iopin.sym} -600 -560 0 0 {name=p_ibias lab=IBIAS}
C {ipin.sym} -600 -520 0 0 {name=p_d0 lab=D0}
C {ipin.sym} -600 -480 0 0 {name=p_d1 lab=D1}
C {ipin.sym} -600 -440 0 0 {name=p_en lab=EN}
C {ipin.sym} -600 -400 0 0 {name=p_enb lab=ENB}
T {P SIDE MIRROR} -300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MUP[4:0] L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=XP[4:0]}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {diode [4], fixed [3], D0 [2], D1 [1:0]; L=0.5 and W for an input pole above 200 MHz} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=MCIP L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l5 sig_type=std_logic lab=XP[4]}
C {lab_pin.sym} 320 -250 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 280 -280 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -280 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {input cascode matches the output Vds} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -280 0 0 {name=MCFP L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l9 sig_type=std_logic lab=XP[3]}
C {lab_pin.sym} 620 -250 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -280 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -280 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -280 0 0 {name=MCAP L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l13 sig_type=std_logic lab=XP[2]}
C {lab_pin.sym} 920 -250 0 1 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 -280 0 0 {name=l15 sig_type=std_logic lab=CGP0}
C {lab_pin.sym} 920 -280 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -280 0 0 {name=MCBP[1:0] L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l17 sig_type=std_logic lab=XP[1:0]}
C {lab_pin.sym} 1220 -250 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 -280 0 0 {name=l19 sig_type=std_logic lab=CGP1}
C {lab_pin.sym} 1220 -280 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNFP[1:0] L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -70 0 1 {name=l22 sig_type=std_logic lab=YP[4:3]}
C {lab_pin.sym} 580 -100 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -100 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {bank cascodes, gate at VBN or AVSS} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNAP L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 -70 0 1 {name=l26 sig_type=std_logic lab=YP[2]}
C {lab_pin.sym} 880 -100 0 0 {name=l27 sig_type=std_logic lab=CGN0}
C {lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNBP[1:0] L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 -70 0 1 {name=l30 sig_type=std_logic lab=YP[1:0]}
C {lab_pin.sym} 1180 -100 0 0 {name=l31 sig_type=std_logic lab=CGN1}
C {lab_pin.sym} 1220 -100 0 1 {name=l32 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MBFP L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l33 sig_type=std_logic lab=YP[4]}
C {lab_pin.sym} 620 110 0 1 {name=l34 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 80 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 80 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {fixed [4] from IBIAS; L=4 against flicker noise, W for matching} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MBP[3:0] L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l37 sig_type=std_logic lab=YP[3:0]}
C {lab_pin.sym} 920 110 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 880 80 0 0 {name=l39 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 920 80 0 1 {name=l40 sig_type=std_logic lab=AVSS}
T {fixed [3], D0 [2], D1 [1:0], gates on the filtered replica} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=MURP L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -430 0 1 {name=l41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -880 -370 0 1 {name=l42 sig_type=std_logic lab=XRP}
C {lab_pin.sym} -920 -400 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -400 0 1 {name=l44 sig_type=std_logic lab=AVDD}
T {replica of the diode unit} -860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -280 0 0 {name=MCRP L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -310 0 1 {name=l45 sig_type=std_logic lab=XRP}
C {lab_pin.sym} -880 -250 0 1 {name=l46 sig_type=std_logic lab=VTP}
C {lab_pin.sym} -920 -280 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -880 -280 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -200 0 0 {name=RLSP L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 -230 0 1 {name=l49 sig_type=std_logic lab=VTP}
C {lab_pin.sym} -600 -170 0 1 {name=l50 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -620 -200 0 0 {name=l51 sig_type=std_logic lab=AVSS}
T {raises the replica drain towards OUT, centred at tt} -560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=MNRP L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -130 0 1 {name=l52 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -880 -70 0 1 {name=l53 sig_type=std_logic lab=QRP}
C {lab_pin.sym} -920 -100 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -880 -100 0 1 {name=l55 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 80 0 0 {name=MQP L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 50 0 1 {name=l56 sig_type=std_logic lab=QRP}
C {lab_pin.sym} -880 110 0 1 {name=l57 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -920 80 0 0 {name=l58 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -880 80 0 1 {name=l59 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1200 -100 0 0 {name=RFP L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -130 0 1 {name=l60 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -1200 -70 0 1 {name=l61 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -1220 -100 0 0 {name=l62 sig_type=std_logic lab=AVSS}
T {filter corner far below the band} -1160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 80 0 0 {name=MFCP L=20 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 50 0 1 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1180 110 0 1 {name=l64 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1220 80 0 0 {name=l65 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -1180 80 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {gate capacitor of the filter} -1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -100 0 0 {name=MFSP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1480 -130 0 1 {name=l67 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -1480 -70 0 1 {name=l68 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -1520 -100 0 0 {name=l69 sig_type=std_logic lab=EDB}
C {lab_pin.sym} -1480 -100 0 1 {name=l70 sig_type=std_logic lab=AVSS}
T {shorts the filter until EDB falls} -1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 80 0 0 {name=MFLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 50 0 1 {name=l71 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -1480 110 0 1 {name=l72 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1520 80 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1480 80 0 1 {name=l74 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -280 0 0 {name=MPDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -310 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -280 -250 0 1 {name=l76 sig_type=std_logic lab=INP}
C {lab_pin.sym} -320 -280 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 -280 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {holds the diode off in PD} -260 -340 0 0 0.2 0.2 {}
T {N SIDE MIRROR} -300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MUN[4:0] L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 730 0 1 {name=l80 sig_type=std_logic lab=XN[4:0]}
C {lab_pin.sym} -20 700 0 0 {name=l81 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 700 0 1 {name=l82 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 820 0 0 {name=MCIN L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l83 sig_type=std_logic lab=XN[4]}
C {lab_pin.sym} 320 850 0 1 {name=l84 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 820 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 820 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 820 0 0 {name=MCFN L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 790 0 1 {name=l87 sig_type=std_logic lab=XN[3]}
C {lab_pin.sym} 620 850 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 820 0 0 {name=l89 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 820 0 1 {name=l90 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 820 0 0 {name=MCAN L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 790 0 1 {name=l91 sig_type=std_logic lab=XN[2]}
C {lab_pin.sym} 920 850 0 1 {name=l92 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 820 0 0 {name=l93 sig_type=std_logic lab=CGP0}
C {lab_pin.sym} 920 820 0 1 {name=l94 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 820 0 0 {name=MCBN[1:0] L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l95 sig_type=std_logic lab=XN[1:0]}
C {lab_pin.sym} 1220 850 0 1 {name=l96 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 820 0 0 {name=l97 sig_type=std_logic lab=CGP1}
C {lab_pin.sym} 1220 820 0 1 {name=l98 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNFN[1:0] L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l99 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 1030 0 1 {name=l100 sig_type=std_logic lab=YN[4:3]}
C {lab_pin.sym} 580 1000 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1000 0 1 {name=l102 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNAN L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 1030 0 1 {name=l104 sig_type=std_logic lab=YN[2]}
C {lab_pin.sym} 880 1000 0 0 {name=l105 sig_type=std_logic lab=CGN0}
C {lab_pin.sym} 920 1000 0 1 {name=l106 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNBN[1:0] L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 1030 0 1 {name=l108 sig_type=std_logic lab=YN[1:0]}
C {lab_pin.sym} 1180 1000 0 0 {name=l109 sig_type=std_logic lab=CGN1}
C {lab_pin.sym} 1220 1000 0 1 {name=l110 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=MBFN L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l111 sig_type=std_logic lab=YN[4]}
C {lab_pin.sym} 620 1210 0 1 {name=l112 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 1180 0 0 {name=l113 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 1180 0 1 {name=l114 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1180 0 0 {name=MBN[3:0] L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l115 sig_type=std_logic lab=YN[3:0]}
C {lab_pin.sym} 920 1210 0 1 {name=l116 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 880 1180 0 0 {name=l117 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 920 1180 0 1 {name=l118 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 700 0 0 {name=MURN L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 670 0 1 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -880 730 0 1 {name=l120 sig_type=std_logic lab=XRN}
C {lab_pin.sym} -920 700 0 0 {name=l121 sig_type=std_logic lab=INN}
C {lab_pin.sym} -880 700 0 1 {name=l122 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 820 0 0 {name=MCRN L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 790 0 1 {name=l123 sig_type=std_logic lab=XRN}
C {lab_pin.sym} -880 850 0 1 {name=l124 sig_type=std_logic lab=VTN}
C {lab_pin.sym} -920 820 0 0 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -880 820 0 1 {name=l126 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 900 0 0 {name=RLSN L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 870 0 1 {name=l127 sig_type=std_logic lab=VTN}
C {lab_pin.sym} -600 930 0 1 {name=l128 sig_type=std_logic lab=VRN}
C {lab_pin.sym} -620 900 0 0 {name=l129 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 1000 0 0 {name=MNRN L=0.5 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 970 0 1 {name=l130 sig_type=std_logic lab=VRN}
C {lab_pin.sym} -880 1030 0 1 {name=l131 sig_type=std_logic lab=QRN}
C {lab_pin.sym} -920 1000 0 0 {name=l132 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -880 1000 0 1 {name=l133 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 1180 0 0 {name=MQN L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 1150 0 1 {name=l134 sig_type=std_logic lab=QRN}
C {lab_pin.sym} -880 1210 0 1 {name=l135 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -920 1180 0 0 {name=l136 sig_type=std_logic lab=VRN}
C {lab_pin.sym} -880 1180 0 1 {name=l137 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1200 1000 0 0 {name=RFN L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 970 0 1 {name=l138 sig_type=std_logic lab=VRN}
C {lab_pin.sym} -1200 1030 0 1 {name=l139 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -1220 1000 0 0 {name=l140 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1180 0 0 {name=MFCN L=20 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 1150 0 1 {name=l141 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1180 1210 0 1 {name=l142 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1220 1180 0 0 {name=l143 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -1180 1180 0 1 {name=l144 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 1000 0 0 {name=MFSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1480 970 0 1 {name=l145 sig_type=std_logic lab=VRN}
C {lab_pin.sym} -1480 1030 0 1 {name=l146 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -1520 1000 0 0 {name=l147 sig_type=std_logic lab=EDB}
C {lab_pin.sym} -1480 1000 0 1 {name=l148 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -1500 1180 0 0 {name=MFLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 1150 0 1 {name=l149 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -1480 1210 0 1 {name=l150 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1520 1180 0 0 {name=l151 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1480 1180 0 1 {name=l152 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 820 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 790 0 1 {name=l153 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -280 850 0 1 {name=l154 sig_type=std_logic lab=INN}
C {lab_pin.sym} -320 820 0 0 {name=l155 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 820 0 1 {name=l156 sig_type=std_logic lab=AVDD}
T {LOCAL BIAS} 1700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MRC L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l157 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1820 -70 0 1 {name=l158 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1780 -100 0 0 {name=l159 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 -100 0 1 {name=l160 sig_type=std_logic lab=AVSS}
T {IBIAS 50 uA, ratio 2.1 to a bank unit} 1840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MR L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l161 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1820 110 0 1 {name=l162 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 80 0 0 {name=l163 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1820 80 0 1 {name=l164 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 50 0 1 {name=l165 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 110 0 1 {name=l166 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1480 80 0 0 {name=l167 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 80 0 1 {name=l168 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MSP L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l169 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 110 0 1 {name=l170 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2080 80 0 0 {name=l171 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 80 0 1 {name=l172 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -280 0 0 {name=MDP L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=l173 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2120 -250 0 1 {name=l174 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2080 -280 0 0 {name=l175 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 -280 0 1 {name=l176 sig_type=std_logic lab=AVDD}
T {sets the mirror Vds near 0.3 V} 2140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -280 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 1 {name=l177 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 -250 0 1 {name=l178 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 -280 0 0 {name=l179 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 -280 0 1 {name=l180 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -280 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -310 0 1 {name=l181 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2700 -250 0 1 {name=l182 sig_type=std_logic lab=VBP}
T {absorbs the cascode gate charge} 2740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -280 0 0 {name=MSN L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 1 {name=l183 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3020 -250 0 1 {name=l184 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980 -280 0 0 {name=l185 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3020 -280 0 1 {name=l186 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 80 0 0 {name=MDN L=2.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 50 0 1 {name=l187 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020 110 0 1 {name=l188 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2980 80 0 0 {name=l189 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020 80 0 1 {name=l190 sig_type=std_logic lab=AVSS}
T {sets the bank Vds near 0.3 V} 3040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 80 0 0 {name=MLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 50 0 1 {name=l191 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3320 110 0 1 {name=l192 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3280 80 0 0 {name=l193 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3320 80 0 1 {name=l194 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 80 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 50 0 1 {name=l195 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3600 110 0 1 {name=l196 sig_type=std_logic lab=AVSS}
T {START-UP BYPASS} 1700 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1500 0 0 {name=RD L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 1 {name=l197 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1800 1530 0 1 {name=l198 sig_type=std_logic lab=ED}
C {lab_pin.sym} 1780 1500 0 0 {name=l199 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=CD model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l200 sig_type=std_logic lab=ED}
C {lab_pin.sym} 2100 1530 0 1 {name=l201 sig_type=std_logic lab=AVSS}
T {opens the bypass near 750 ns at tt} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l202 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 1530 0 1 {name=l203 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 2380 1500 0 0 {name=l204 sig_type=std_logic lab=ED}
C {lab_pin.sym} 2420 1500 0 1 {name=l205 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1680 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1650 0 1 {name=l206 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 2420 1710 0 1 {name=l207 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2380 1680 0 0 {name=l208 sig_type=std_logic lab=ED}
C {lab_pin.sym} 2420 1680 0 1 {name=l209 sig_type=std_logic lab=AVSS}
T {CASCODE GATE SWITCHES} 1700 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l210 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 730 0 1 {name=l211 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 1780 700 0 0 {name=l212 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1820 700 0 1 {name=l213 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l214 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 1820 910 0 1 {name=l215 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 880 0 0 {name=l216 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1820 880 0 1 {name=l217 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MTPN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l218 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 730 0 1 {name=l219 sig_type=std_logic lab=CGP0}
C {lab_pin.sym} 2080 700 0 0 {name=l220 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2120 700 0 1 {name=l221 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 700 0 0 {name=MTPP0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l222 sig_type=std_logic lab=CGP0}
C {lab_pin.sym} 2420 730 0 1 {name=l223 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 700 0 0 {name=l224 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 2420 700 0 1 {name=l225 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 700 0 0 {name=MKP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l226 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 730 0 1 {name=l227 sig_type=std_logic lab=CGP0}
C {lab_pin.sym} 2680 700 0 0 {name=l228 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2720 700 0 1 {name=l229 sig_type=std_logic lab=AVDD}
T {off level AVDD} 2740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=MTNN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l230 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 1090 0 1 {name=l231 sig_type=std_logic lab=CGN0}
C {lab_pin.sym} 2080 1060 0 0 {name=l232 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2120 1060 0 1 {name=l233 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1060 0 0 {name=MTNP0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l234 sig_type=std_logic lab=CGN0}
C {lab_pin.sym} 2420 1090 0 1 {name=l235 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2380 1060 0 0 {name=l236 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 2420 1060 0 1 {name=l237 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1060 0 0 {name=MKN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1030 0 1 {name=l238 sig_type=std_logic lab=CGN0}
C {lab_pin.sym} 2720 1090 0 1 {name=l239 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2680 1060 0 0 {name=l240 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 2720 1060 0 1 {name=l241 sig_type=std_logic lab=AVSS}
T {off level AVSS} 2740 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l242 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3020 730 0 1 {name=l243 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 2980 700 0 0 {name=l244 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3020 700 0 1 {name=l245 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 850 0 1 {name=l246 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 3020 910 0 1 {name=l247 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2980 880 0 0 {name=l248 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3020 880 0 1 {name=l249 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 0 0 {name=MTPN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 670 0 1 {name=l250 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3320 730 0 1 {name=l251 sig_type=std_logic lab=CGP1}
C {lab_pin.sym} 3280 700 0 0 {name=l252 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3320 700 0 1 {name=l253 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 700 0 0 {name=MTPP1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l254 sig_type=std_logic lab=CGP1}
C {lab_pin.sym} 3620 730 0 1 {name=l255 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3580 700 0 0 {name=l256 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 3620 700 0 1 {name=l257 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 700 0 0 {name=MKP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 670 0 1 {name=l258 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3920 730 0 1 {name=l259 sig_type=std_logic lab=CGP1}
C {lab_pin.sym} 3880 700 0 0 {name=l260 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3920 700 0 1 {name=l261 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1060 0 0 {name=MTNN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1030 0 1 {name=l262 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3320 1090 0 1 {name=l263 sig_type=std_logic lab=CGN1}
C {lab_pin.sym} 3280 1060 0 0 {name=l264 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3320 1060 0 1 {name=l265 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1060 0 0 {name=MTNP1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 1 {name=l266 sig_type=std_logic lab=CGN1}
C {lab_pin.sym} 3620 1090 0 1 {name=l267 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3580 1060 0 0 {name=l268 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 3620 1060 0 1 {name=l269 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1060 0 0 {name=MKN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1030 0 1 {name=l270 sig_type=std_logic lab=CGN1}
C {lab_pin.sym} 3920 1090 0 1 {name=l271 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3880 1060 0 0 {name=l272 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 3920 1060 0 1 {name=l273 sig_type=std_logic lab=AVSS}
