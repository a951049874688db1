magic
tech sky130A
timestamp 0
use dev  X1
timestamp 0
transform 1 0 0 0 1 0
box -50 0 150 200
<< psubdiff >>
rect -200 -200 350 -150
rect -200 350 350 400
rect -200 -200 -150 400
rect 300 -200 350 50
rect 300 150 350 400
<< psubdiffcont >>
rect -184 -184 334 -166
rect -184 366 334 384
rect -184 -184 -166 384
rect 316 -184 334 50
rect 316 150 334 384
<< viali >>
rect -184 -184 334 -166
rect -184 366 334 384
rect -184 -184 -166 384
rect 316 -184 334 50
rect 316 150 334 384
<< metal1 >>
rect -187 -187 337 -163
rect -187 363 337 387
rect -187 -187 -163 387
rect 313 -187 337 50
rect 313 150 337 387
<< labels >>
rlabel metal1 -187 0 -163 100 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string irc_ring ptap
string irc_ring_net VSS
<< end >>
