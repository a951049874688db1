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
C {mnb.sym} 1820 0 0 0 {name=XBD4}
C {lab_pin.sym} 1900 -20 0 1 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1740 -20 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1900 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 20 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {mnb.sym} 2180 0 0 0 {name=XBD5}
C {lab_pin.sym} 2260 -20 0 1 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2100 -20 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2260 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 20 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {mnb.sym} 2540 0 0 0 {name=XBR1}
C {lab_pin.sym} 2620 -20 0 1 {name=l37 sig_type=std_logic lab=REP}
C {lab_pin.sym} 2460 -20 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2620 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 20 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {mnb.sym} 2900 0 0 0 {name=XBR2}
C {lab_pin.sym} 2980 -20 0 1 {name=l41 sig_type=std_logic lab=REP}
C {lab_pin.sym} 2820 -20 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2980 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 20 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {mnb.sym} 3260 0 0 0 {name=XBR3}
C {lab_pin.sym} 3340 -20 0 1 {name=l45 sig_type=std_logic lab=REP}
C {lab_pin.sym} 3180 -20 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3340 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 20 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {mnb.sym} 3620 0 0 0 {name=XBR4}
C {lab_pin.sym} 3700 -20 0 1 {name=l49 sig_type=std_logic lab=REP}
C {lab_pin.sym} 3540 -20 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3700 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 20 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {mnb.sym} 3980 0 0 0 {name=XBA}
C {lab_pin.sym} 4060 -20 0 1 {name=l53 sig_type=std_logic lab=CG}
C {lab_pin.sym} 3900 -20 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4060 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {mnb.sym} 4340 0 0 0 {name=XBB}
C {lab_pin.sym} 4420 -20 0 1 {name=l57 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4260 -20 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4420 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 20 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {mnb.sym} 4700 0 0 0 {name=XBI}
C {lab_pin.sym} 4780 -20 0 1 {name=l61 sig_type=std_logic lab=XS}
C {lab_pin.sym} 4620 -20 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4780 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 20 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {mnb.sym} 5060 0 0 0 {name=XBX1}
C {lab_pin.sym} 5140 -20 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 -20 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5140 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5140 20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {mnb.sym} 5420 0 0 0 {name=XBX2}
C {lab_pin.sym} 5500 -20 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5340 -20 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 20 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {mpc.sym} 5780 0 0 0 {name=XCA}
C {lab_pin.sym} 5860 -20 0 1 {name=l73 sig_type=std_logic lab=CG}
C {lab_pin.sym} 5700 -20 0 0 {name=l74 sig_type=std_logic lab=CG}
C {lab_pin.sym} 5860 0 0 1 {name=l75 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 5860 20 0 1 {name=l76 sig_type=std_logic lab=VDD_OUT}
C {mpc.sym} 6140 0 0 0 {name=XCB}
C {lab_pin.sym} 6220 -20 0 1 {name=l77 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 6060 -20 0 0 {name=l78 sig_type=std_logic lab=CG}
C {lab_pin.sym} 6220 0 0 1 {name=l79 sig_type=std_logic lab=REP}
C {lab_pin.sym} 6220 20 0 1 {name=l80 sig_type=std_logic lab=REP}
C {mpc.sym} 6500 0 0 0 {name=XCAD}
C {lab_pin.sym} 6580 -20 0 1 {name=l81 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 6420 -20 0 0 {name=l82 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 6580 0 0 1 {name=l83 sig_type=std_logic lab=VDD_OUT}
C {lab_pin.sym} 6580 20 0 1 {name=l84 sig_type=std_logic lab=VDD_OUT}
C {mpc.sym} 6860 0 0 0 {name=XCBD}
C {lab_pin.sym} 6940 -20 0 1 {name=l85 sig_type=std_logic lab=REP}
C {lab_pin.sym} 6780 -20 0 0 {name=l86 sig_type=std_logic lab=REP}
C {lab_pin.sym} 6940 0 0 1 {name=l87 sig_type=std_logic lab=REP}
C {lab_pin.sym} 6940 20 0 1 {name=l88 sig_type=std_logic lab=REP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 0 0 0 {name=MNA L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7140 -30 0 1 {name=l89 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7100 0 0 0 {name=l90 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 7140 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7140 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7280 0 0 0 {name=MPA L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7300 30 0 1 {name=l93 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7260 0 0 0 {name=l94 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 7300 -30 0 1 {name=l95 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 7300 0 0 1 {name=l96 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7440 0 0 0 {name=MNB L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7460 -30 0 1 {name=l97 sig_type=std_logic lab=CB}
C {lab_pin.sym} 7420 0 0 0 {name=l98 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7460 30 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7460 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7600 0 0 0 {name=MPB L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 30 0 1 {name=l101 sig_type=std_logic lab=CB}
C {lab_pin.sym} 7580 0 0 0 {name=l102 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7620 -30 0 1 {name=l103 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 7620 0 0 1 {name=l104 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7760 0 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7780 -30 0 1 {name=l105 sig_type=std_logic lab=X}
C {lab_pin.sym} 7740 0 0 0 {name=l106 sig_type=std_logic lab=CB}
C {lab_pin.sym} 7780 30 0 1 {name=l107 sig_type=std_logic lab=XS}
C {lab_pin.sym} 7780 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7920 0 0 0 {name=MPX L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7940 30 0 1 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 7900 0 0 0 {name=l110 sig_type=std_logic lab=CB}
C {lab_pin.sym} 7940 -30 0 1 {name=l111 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 7940 0 0 1 {name=l112 sig_type=std_logic lab=VDD_IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8080 0 0 0 {name=MNO L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8100 -30 0 1 {name=l113 sig_type=std_logic lab=ALARM}
C {lab_pin.sym} 8060 0 0 0 {name=l114 sig_type=std_logic lab=X}
C {lab_pin.sym} 8100 30 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8100 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8240 0 0 0 {name=MPO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8260 30 0 1 {name=l117 sig_type=std_logic lab=ALARM}
C {lab_pin.sym} 8220 0 0 0 {name=l118 sig_type=std_logic lab=X}
C {lab_pin.sym} 8260 -30 0 1 {name=l119 sig_type=std_logic lab=VDD_IN}
C {lab_pin.sym} 8260 0 0 1 {name=l120 sig_type=std_logic lab=VDD_IN}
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
