v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP L=0.35 W=1.2 nf=1 mult=2000 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MR L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 sig_type=std_logic lab=REP}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MRDL L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 340 -30 0 1 {name=l11 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MRDR L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 sig_type=std_logic lab=REP}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 500 -30 0 1 {name=l15 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=VDD_IN}
C {mnb.sym} 740 0 0 0 {name=XBD1}
C {lab_pin.sym} 820 -20 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 -20 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {mnb.sym} 1100 0 0 0 {name=XBD2}
C {lab_pin.sym} 1180 -20 0 1 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 -20 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1180 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {mnb.sym} 1460 0 0 0 {name=XBD3}
C {lab_pin.sym} 1540 -20 0 1 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1380 -20 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1540 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 20 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {mnb.sym} 100 240 0 0 {name=XBD4}
C {lab_pin.sym} 180 220 0 1 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 220 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 240 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {mnb.sym} 460 240 0 0 {name=XBD5}
C {lab_pin.sym} 540 220 0 1 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 220 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 540 240 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {mnb.sym} 820 240 0 0 {name=XBR1}
C {lab_pin.sym} 900 220 0 1 {name=l37 sig_type=std_logic lab=REP}
C {lab_pin.sym} 740 220 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 900 240 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {mnb.sym} 1180 240 0 0 {name=XBR2}
C {lab_pin.sym} 1260 220 0 1 {name=l41 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1100 220 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1260 240 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {mnb.sym} 100 480 0 0 {name=XBR3}
C {lab_pin.sym} 180 460 0 1 {name=l45 sig_type=std_logic lab=REP}
C {lab_pin.sym} 20 460 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {mnb.sym} 460 480 0 0 {name=XBR4}
C {lab_pin.sym} 540 460 0 1 {name=l49 sig_type=std_logic lab=REP}
C {lab_pin.sym} 380 460 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 540 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {mnb.sym} 820 480 0 0 {name=XBA}
C {lab_pin.sym} 900 460 0 1 {name=l53 sig_type=std_logic lab=CG}
C {lab_pin.sym} 740 460 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 900 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {mnb.sym} 1180 480 0 0 {name=XBB}
C {lab_pin.sym} 1260 460 0 1 {name=l57 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1100 460 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1260 480 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {mnb.sym} 100 720 0 0 {name=XBI}
C {lab_pin.sym} 180 700 0 1 {name=l61 sig_type=std_logic lab=XS}
C {lab_pin.sym} 20 700 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 720 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 740 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {mnb.sym} 460 720 0 0 {name=XBX1}
C {lab_pin.sym} 540 700 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 740 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {mnb.sym} 820 720 0 0 {name=XBX2}
C {lab_pin.sym} 900 700 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 700 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 720 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 740 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {mpc.sym} 1180 720 0 0 {name=XCA}
C {lab_pin.sym} 1260 700 0 1 {name=l73 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1100 700 0 0 {name=l74 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1260 720 0 1 {name=l75 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 1260 740 0 1 {name=l76 sig_type=std_logic lab=VDD_OUT}
C {mpc.sym} 100 960 0 0 {name=XCB}
C {lab_pin.sym} 180 940 0 1 {name=l77 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 940 0 0 {name=l78 sig_type=std_logic lab=CG}
C {lab_pin.sym} 180 960 0 1 {name=l79 sig_type=std_logic lab=REP}
C {lab_pin.sym} 180 980 0 1 {name=l80 sig_type=std_logic lab=REP}
C {mpc.sym} 460 960 0 0 {name=XCAD}
C {lab_pin.sym} 540 940 0 1 {name=l81 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 380 940 0 0 {name=l82 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 540 960 0 1 {name=l83 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 540 980 0 1 {name=l84 sig_type=std_logic lab=VDD_OUT}
C {mpc.sym} 820 960 0 0 {name=XCBD}
C {lab_pin.sym} 900 940 0 1 {name=l85 sig_type=std_logic lab=REP}
C {lab_pin.sym} 740 940 0 0 {name=l86 sig_type=std_logic lab=REP}
C {lab_pin.sym} 900 960 0 1 {name=l87 sig_type=std_logic lab=REP}
C {lab_pin.sym} 900 980 0 1 {name=l88 sig_type=std_logic lab=REP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 960 0 0 {name=MNA L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l89 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1060 960 0 0 {name=l90 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1100 990 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 960 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 960 0 0 {name=MPA L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 990 0 1 {name=l93 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1220 960 0 0 {name=l94 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1260 930 0 1 {name=l95 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 1260 960 0 1 {name=l96 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MNB L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l97 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1380 960 0 0 {name=l98 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1420 990 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 960 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPB L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l101 sig_type=std_logic lab=CB}
C {lab_pin.sym} -20 1200 0 0 {name=l102 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 1170 0 1 {name=l103 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 20 1200 0 1 {name=l104 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1200 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1170 0 1 {name=l105 sig_type=std_logic lab=X}
C {lab_pin.sym} 140 1200 0 0 {name=l106 sig_type=std_logic lab=CB}
C {lab_pin.sym} 180 1230 0 1 {name=l107 sig_type=std_logic lab=XS}
C {lab_pin.sym} 180 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1200 0 0 {name=MPX L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 1200 0 0 {name=l110 sig_type=std_logic lab=CB}
C {lab_pin.sym} 340 1170 0 1 {name=l111 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 340 1200 0 1 {name=l112 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1200 0 0 {name=MNO L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l113 sig_type=std_logic lab=ALARM}
C {lab_pin.sym} 460 1200 0 0 {name=l114 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1200 0 0 {name=MPO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l117 sig_type=std_logic lab=ALARM}
C {lab_pin.sym} 620 1200 0 0 {name=l118 sig_type=std_logic lab=X}
C {lab_pin.sym} 660 1170 0 1 {name=l119 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 660 1200 0 1 {name=l120 sig_type=std_logic lab=VDD_IN}
C {iopin.sym} -200 200 0 0 {name=p121 lab=VDD_IN}
C {iopin.sym} -200 240 0 0 {name=p122 lab=VDD_OUT}
C {iopin.sym} -200 280 0 0 {name=p123 lab=VSS}
C {ipin.sym} -200 320 0 0 {name=p124 lab=IREF}
C {opin.sym} -200 360 0 0 {name=p125 lab=ALARM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 0 0 {name=CDG model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=lc1 sig_type=std_logic lab=X}
C {lab_pin.sym} -600 30 0 0 {name=lc2 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=COUT model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=lc3 sig_type=std_logic lab=ALARM}
C {lab_pin.sym} -500 30 0 0 {name=lc4 sig_type=std_logic lab=VSS}
