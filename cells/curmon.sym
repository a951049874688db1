v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VDD_IN dir=inout}
L 4 60 -30 80 -30 {}
T {VDD_IN} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD_OUT dir=inout}
L 4 60 -10 80 -10 {}
T {VDD_OUT} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
L 4 60 10 80 10 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IREF dir=in}
L 4 -80 -30 -60 -30 {}
T {IREF} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=ALARM dir=out}
L 4 60 30 80 30 {}
T {ALARM} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
