magic
tech sky130A
timestamp 0
use dev  X1
timestamp 0
transform 1 0 0 0 1 0
box -50 0 150 200
<< psubdiff >>
rect 500 -200 1050 -150
rect 500 350 1050 400
rect 500 -200 550 400
rect 1000 -200 1050 400
<< psubdiffcont >>
rect 516 -184 1034 -166
rect 516 366 1034 384
rect 516 -184 534 384
rect 1016 -184 1034 384
<< viali >>
rect 516 -184 1034 -166
rect 516 366 1034 384
rect 516 -184 534 384
rect 1016 -184 1034 384
<< metal1 >>
rect 513 -187 1037 -163
rect 513 363 1037 387
rect 513 -187 537 387
rect 1013 -187 1037 387
<< labels >>
rlabel metal1 513 0 537 100 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string irc_ring ptap
string irc_ring_net VSS
<< end >>
