v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mnp.sym} 100 0 0 0 {name=XA1}
C {lab_pin.sym} 180 -20 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -20 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {mnp.sym} 460 0 0 0 {name=XB1}
C {lab_pin.sym} 540 -20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -20 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {mnp.sym} 820 0 0 0 {name=XB2}
C {lab_pin.sym} 900 -20 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 -20 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 900 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {mnp.sym} 1180 0 0 0 {name=XB3}
C {lab_pin.sym} 1260 -20 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 -20 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {mnp.sym} 100 240 0 0 {name=XB4}
C {lab_pin.sym} 180 220 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {mnp.sym} 460 240 0 0 {name=XD1}
C {lab_pin.sym} 540 220 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {mnp.sym} 820 240 0 0 {name=XD2}
C {lab_pin.sym} 900 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 220 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 240 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 200 0 0 {name=p29 lab=IN}
C {opin.sym} -200 240 0 0 {name=p30 lab=OUT}
C {iopin.sym} -200 280 0 0 {name=p31 lab=VSS}
