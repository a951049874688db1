magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -161 4678 1122 4722
rect -680 4672 1122 4678
rect -681 4648 1122 4672
rect -707 -789 1153 4648
<< nwell >>
rect -77 -159 523 4018
<< pmoslvt >>
rect 31 0 231 4000
rect 264 0 464 4000
<< pdiff >>
rect 0 3994 31 4000
rect 0 6 6 3994
rect 23 6 31 3994
rect 0 0 31 6
rect 231 3994 264 4000
rect 231 6 239 3994
rect 256 6 264 3994
rect 231 0 264 6
rect 464 3994 495 4000
rect 464 6 472 3994
rect 489 6 495 3994
rect 464 0 495 6
<< pdiffc >>
rect 6 6 23 3994
rect 239 6 256 3994
rect 472 6 489 3994
<< nsubdiff >>
rect -59 -116 505 -108
rect -59 -133 -47 -116
rect 493 -133 505 -116
rect -59 -141 505 -133
<< nsubdiffcont >>
rect -47 -133 493 -116
<< poly >>
rect -49 4042 464 4047
rect -49 4025 -41 4042
rect -24 4025 464 4042
rect -49 4020 464 4025
rect 31 4000 231 4020
rect 264 4000 464 4020
rect 31 -13 231 0
rect 264 -13 464 0
<< polycont >>
rect -41 4025 -24 4042
<< locali >>
rect -51 4025 -41 4042
rect -24 4025 -14 4042
rect 6 3994 23 4002
rect 6 -2 23 6
rect 239 3994 256 4002
rect 239 -2 256 6
rect 472 3994 489 4002
rect 472 -2 489 6
rect -55 -133 -47 -116
rect 493 -133 501 -116
<< viali >>
rect -41 4025 -24 4042
rect 6 6 23 3994
rect 239 6 256 3994
rect 472 6 489 3994
rect -47 -133 493 -116
<< metal1 >>
rect -50 4042 -15 4048
rect -50 4025 -41 4042
rect -24 4025 -15 4042
rect -50 4019 -15 4025
rect 3 3994 26 4000
rect 3 6 6 3994
rect 23 6 26 3994
rect 3 -90 26 6
rect 236 3994 259 4000
rect 236 6 239 3994
rect 256 6 259 3994
rect 236 0 259 6
rect 469 3994 492 4092
rect 469 6 472 3994
rect 489 6 492 3994
rect 469 0 492 6
rect -53 -116 499 -113
rect -53 -133 -47 -116
rect 493 -133 499 -116
rect -53 -136 499 -133
<< labels >>
rlabel metal1 469 4062 492 4092 0 D
port 1 nsew signal bidirectional
rlabel metal1 -50 4019 -15 4048 0 G
port 2 nsew signal input
rlabel metal1 3 -90 26 -60 0 S
port 3 nsew signal bidirectional
rlabel metal1 -53 -136 -3 -113 0 B
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX -77 -159 523 4092
<< end >>
