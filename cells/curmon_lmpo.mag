magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -816 1528 1824 1538
rect -988 1453 1824 1528
rect -1520 1380 1824 1453
rect -1776 -1578 2080 1380
<< nwell >>
rect -516 -318 820 120
<< pmoslvt >>
rect 62 0 262 84
<< pdiff >>
rect 0 72 62 84
rect 0 12 12 72
rect 46 12 62 72
rect 0 0 62 12
rect 262 72 324 84
rect 262 12 278 72
rect 312 12 324 72
rect 262 0 324 12
<< pdiffc >>
rect 12 12 46 72
rect 278 12 312 72
<< nsubdiff >>
rect -480 -232 784 -216
rect -480 -266 -456 -232
rect 760 -266 784 -232
rect -480 -282 784 -266
<< nsubdiffcont >>
rect -456 -266 760 -232
<< poly >>
rect -98 168 262 178
rect -98 134 -82 168
rect -48 134 262 168
rect -98 124 262 134
rect 62 84 262 124
rect 62 -26 262 0
<< polycont >>
rect -82 134 -48 168
<< locali >>
rect -102 134 -82 168
rect -48 134 -28 168
rect 12 72 46 88
rect 12 -4 46 12
rect 278 72 312 88
rect 278 -4 312 12
rect -472 -266 -456 -232
rect 760 -266 776 -232
<< viali >>
rect -82 134 -48 168
rect 12 12 46 72
rect 278 12 312 72
rect -456 -266 760 -232
<< metal1 >>
rect 444 268 564 278
rect 272 208 564 268
rect -260 168 -30 193
rect -260 134 -82 168
rect -48 134 -30 168
rect -260 109 -30 134
rect 6 72 52 84
rect 6 12 12 72
rect 46 12 52 72
rect -440 -120 -320 -110
rect 6 -120 52 12
rect 272 72 318 208
rect 444 198 564 208
rect 272 12 278 72
rect 312 12 318 72
rect 272 0 318 12
rect -440 -180 52 -120
rect -440 -226 -320 -180
rect 624 -226 744 -213
rect -468 -232 772 -226
rect -468 -266 -456 -232
rect 760 -266 772 -232
rect -468 -272 772 -266
rect 624 -285 744 -272
<< labels >>
rlabel metal1 474 218 534 258 0 D
port 1 nsew signal bidirectional
rlabel metal1 -230 131 -170 171 0 G
port 2 nsew signal input
rlabel metal1 -410 -170 -350 -130 0 S
port 3 nsew signal bidirectional
rlabel metal1 654 -269 714 -229 0 B
port 4 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -516 -318 820 278
<< end >>
