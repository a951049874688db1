* flattening case for bench/curmon_lib.tcl (cmb::flat_dut): two levels of
* our own subckts, a continuation line, an R and a C, a kit MIM cap, names
* as Magic writes them.
.subckt inner D G S B
XMA MID G S B sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 m=1 mult=1
XMB D G MID B sky130_fd_pr__nfet_01v8_lvt
+ L=4 W=4 nf=1 m=1 mult=1
.ends inner
.subckt outer A B VSS
X1 A B VSS VSS inner
X2 B B VSS VSS inner
R1 A a_10_20# 1.5
.ends
.subckt curmon VDD_IN VDD_OUT VSS IREF ALARM
XU1 VDD_OUT IREF VSS outer
X0 ALARM n1/x VDD_IN VDD_IN sky130_fd_pr__pfet_01v8_lvt ad=0.1 as=0.1 pd=1 ps=1 w=0.42 l=0.35
C0 ALARM VSS 1.2f
XC1 ALARM VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1
.ends curmon
