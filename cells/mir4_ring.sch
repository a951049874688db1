v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mir4.sym} 100 0 0 0 {name=X1}
C {lab_pin.sym} 20 -10 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 -10 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 10 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 200 0 0 {name=p4 lab=IN}
C {opin.sym} -200 240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 280 0 0 {name=p6 lab=VSS}
