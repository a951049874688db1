v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=in}
L 4 -80 -10 -60 -10 {}
T {IN} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
L 4 60 -10 80 -10 {}
T {OUT} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
L 4 60 10 80 10 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
