magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -946 1612 1694 1622
rect -1118 1537 1694 1612
rect -1520 1464 1694 1537
rect -1776 -1578 1950 1464
<< nwell >>
rect -516 -318 690 204
<< pmoslvt >>
rect 62 0 132 168
<< pdiff >>
rect 0 156 62 168
rect 0 12 12 156
rect 46 12 62 156
rect 0 0 62 12
rect 132 156 194 168
rect 132 12 148 156
rect 182 12 194 156
rect 132 0 194 12
<< pdiffc >>
rect 12 12 46 156
rect 148 12 182 156
<< nsubdiff >>
rect -480 -232 654 -216
rect -480 -266 -456 -232
rect 630 -266 654 -232
rect -480 -282 654 -266
<< nsubdiffcont >>
rect -456 -266 630 -232
<< poly >>
rect -98 252 132 262
rect -98 218 -82 252
rect -48 218 132 252
rect -98 208 132 218
rect 62 168 132 208
rect 62 -26 132 0
<< polycont >>
rect -82 218 -48 252
<< locali >>
rect -102 218 -82 252
rect -48 218 -28 252
rect 12 156 46 172
rect 12 -4 46 12
rect 148 156 182 172
rect 148 -4 182 12
rect -472 -266 -456 -232
rect 630 -266 646 -232
<< viali >>
rect -82 218 -48 252
rect 12 12 46 156
rect 148 12 182 156
rect -456 -266 630 -232
<< metal1 >>
rect 314 352 434 362
rect 142 292 434 352
rect -260 252 -30 277
rect -260 218 -82 252
rect -48 218 -30 252
rect -260 193 -30 218
rect 6 156 52 168
rect 6 12 12 156
rect 46 12 52 156
rect -440 -120 -320 -110
rect 6 -120 52 12
rect 142 156 188 292
rect 314 282 434 292
rect 142 12 148 156
rect 182 12 188 156
rect 142 0 188 12
rect -440 -180 52 -120
rect -440 -226 -320 -180
rect 494 -226 614 -213
rect -468 -232 642 -226
rect -468 -266 -456 -232
rect 630 -266 642 -232
rect -468 -272 642 -266
rect 494 -285 614 -272
<< labels >>
rlabel metal1 344 302 404 342 0 D
port 1 nsew signal bidirectional
rlabel metal1 -230 215 -170 255 0 G
port 2 nsew signal input
rlabel metal1 -410 -170 -350 -130 0 S
port 3 nsew signal bidirectional
rlabel metal1 524 -269 584 -229 0 B
port 4 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -516 -318 690 362
<< end >>
