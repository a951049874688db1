magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -491 1078 792 1122
rect -680 1072 792 1078
rect -681 1048 792 1072
rect -707 -789 823 1048
<< nwell >>
rect -77 -159 193 418
<< pmoslvt >>
rect 31 0 66 400
rect 99 0 134 400
<< pdiff >>
rect 0 394 31 400
rect 0 6 6 394
rect 23 6 31 394
rect 0 0 31 6
rect 66 394 99 400
rect 66 6 74 394
rect 91 6 99 394
rect 66 0 99 6
rect 134 394 165 400
rect 134 6 142 394
rect 159 6 165 394
rect 134 0 165 6
<< pdiffc >>
rect 6 6 23 394
rect 74 6 91 394
rect 142 6 159 394
<< nsubdiff >>
rect -59 -116 175 -108
rect -59 -133 -47 -116
rect 163 -133 175 -116
rect -59 -141 175 -133
<< nsubdiffcont >>
rect -47 -133 163 -116
<< poly >>
rect -49 442 134 447
rect -49 425 -41 442
rect -24 425 134 442
rect -49 420 134 425
rect 31 400 66 420
rect 99 400 134 420
rect 31 -13 66 0
rect 99 -13 134 0
<< polycont >>
rect -41 425 -24 442
<< locali >>
rect -51 425 -41 442
rect -24 425 -14 442
rect 6 394 23 402
rect 6 -2 23 6
rect 74 394 91 402
rect 74 -2 91 6
rect 142 394 159 402
rect 142 -2 159 6
rect -55 -133 -47 -116
rect 163 -133 171 -116
<< viali >>
rect -41 425 -24 442
rect 6 6 23 394
rect 74 6 91 394
rect 142 6 159 394
rect -47 -133 163 -116
<< metal1 >>
rect -50 442 -15 448
rect -50 425 -41 442
rect -24 425 -15 442
rect -50 419 -15 425
rect 3 394 26 400
rect 3 6 6 394
rect 23 6 26 394
rect 3 -90 26 6
rect 71 394 94 400
rect 71 6 74 394
rect 91 6 94 394
rect 71 0 94 6
rect 139 394 162 492
rect 139 6 142 394
rect 159 6 162 394
rect 139 0 162 6
rect -53 -116 169 -113
rect -53 -133 -47 -116
rect 163 -133 169 -116
rect -53 -136 169 -133
<< labels >>
rlabel metal1 139 462 162 492 0 D
port 1 nsew signal bidirectional
rlabel metal1 -50 419 -15 448 0 G
port 2 nsew signal input
rlabel metal1 3 -90 26 -60 0 S
port 3 nsew signal bidirectional
rlabel metal1 -53 -136 -3 -113 0 B
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX -77 -159 193 492
<< end >>
