magic
tech sky130A
timestamp 1797385307
<< checkpaint >>
rect -361 878 922 922
rect -680 872 922 878
rect -681 830 922 872
rect -681 522 925 830
rect -689 -771 935 522
<< nmoslvt >>
rect 31 0 131 200
rect 164 0 264 200
<< ndiff >>
rect 0 194 31 200
rect 0 6 6 194
rect 23 6 31 194
rect 0 0 31 6
rect 131 194 164 200
rect 131 6 139 194
rect 156 6 164 194
rect 131 0 164 6
rect 264 194 295 200
rect 264 6 272 194
rect 289 6 295 194
rect 264 0 295 6
<< ndiffc >>
rect 6 6 23 194
rect 139 6 156 194
rect 272 6 289 194
<< psubdiff >>
rect -59 -116 305 -108
rect -59 -133 -47 -116
rect 293 -133 305 -116
rect -59 -141 305 -133
<< psubdiffcont >>
rect -47 -133 293 -116
<< poly >>
rect -49 242 264 247
rect -49 225 -41 242
rect -24 225 264 242
rect -49 220 264 225
rect 31 200 131 220
rect 164 200 264 220
rect 31 -13 131 0
rect 164 -13 264 0
<< polycont >>
rect -41 225 -24 242
<< locali >>
rect -51 225 -41 242
rect -24 225 -14 242
rect 6 194 23 202
rect 6 -2 23 6
rect 139 194 156 202
rect 139 -2 156 6
rect 272 194 289 202
rect 272 -2 289 6
rect -55 -133 -47 -116
rect 293 -133 301 -116
<< viali >>
rect -41 225 -24 242
rect 6 6 23 194
rect 139 6 156 194
rect 272 6 289 194
rect -47 -133 293 -116
<< metal1 >>
rect -50 242 -15 248
rect -50 225 -41 242
rect -24 225 -15 242
rect -50 219 -15 225
rect 3 194 26 200
rect 3 6 6 194
rect 23 6 26 194
rect 3 -90 26 6
rect 136 194 159 200
rect 136 6 139 194
rect 156 6 159 194
rect 136 0 159 6
rect 269 194 292 292
rect 269 6 272 194
rect 289 6 292 194
rect 269 0 292 6
rect -53 -116 299 -113
rect -53 -133 -47 -116
rect 293 -133 299 -116
rect -53 -136 299 -133
<< labels >>
rlabel metal1 269 262 292 292 0 D
port 1 nsew signal bidirectional
rlabel metal1 -50 219 -15 248 0 G
port 2 nsew signal input
rlabel metal1 3 -90 26 -60 0 S
port 3 nsew signal bidirectional
rlabel metal1 -53 -136 299 -113 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -59 -141 305 292
<< end >>
