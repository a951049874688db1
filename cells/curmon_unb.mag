magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect 239 1078 1522 1122
rect -680 1072 1522 1078
rect -681 1030 1522 1072
rect -681 522 1525 1030
rect -689 -771 1535 522
<< nmoslvt >>
rect 31 0 431 400
rect 464 0 864 400
<< ndiff >>
rect 0 394 31 400
rect 0 6 6 394
rect 23 6 31 394
rect 0 0 31 6
rect 431 394 464 400
rect 431 6 439 394
rect 456 6 464 394
rect 431 0 464 6
rect 864 394 895 400
rect 864 6 872 394
rect 889 6 895 394
rect 864 0 895 6
<< ndiffc >>
rect 6 6 23 394
rect 439 6 456 394
rect 872 6 889 394
<< psubdiff >>
rect -59 -116 905 -108
rect -59 -133 -47 -116
rect 893 -133 905 -116
rect -59 -141 905 -133
<< psubdiffcont >>
rect -47 -133 893 -116
<< poly >>
rect -49 442 864 447
rect -49 425 -41 442
rect -24 425 864 442
rect -49 420 864 425
rect 31 400 431 420
rect 464 400 864 420
rect 31 -13 431 0
rect 464 -13 864 0
<< polycont >>
rect -41 425 -24 442
<< locali >>
rect -51 425 -41 442
rect -24 425 -14 442
rect 6 394 23 402
rect 6 -2 23 6
rect 439 394 456 402
rect 439 -2 456 6
rect 872 394 889 402
rect 872 -2 889 6
rect -55 -133 -47 -116
rect 893 -133 901 -116
<< viali >>
rect -41 425 -24 442
rect 6 6 23 394
rect 439 6 456 394
rect 872 6 889 394
rect -47 -133 893 -116
<< metal1 >>
rect -50 442 -15 448
rect -50 425 -41 442
rect -24 425 -15 442
rect -50 419 -15 425
rect 3 394 26 400
rect 3 6 6 394
rect 23 6 26 394
rect 3 -90 26 6
rect 436 394 459 400
rect 436 6 439 394
rect 456 6 459 394
rect 436 0 459 6
rect 869 394 892 492
rect 869 6 872 394
rect 889 6 892 394
rect 869 0 892 6
rect -53 -116 899 -113
rect -53 -133 -47 -116
rect 893 -133 899 -116
rect -53 -136 899 -133
<< labels >>
rlabel metal1 869 462 892 492 0 D
port 1 nsew signal bidirectional
rlabel metal1 -50 419 -15 448 0 G
port 2 nsew signal input
rlabel metal1 3 -90 26 -60 0 S
port 3 nsew signal bidirectional
rlabel metal1 -53 -136 -3 -113 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -59 -141 905 492
<< end >>
