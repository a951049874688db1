magic
tech sky130A
magscale 1 2
timestamp 0
use dev  X1
timestamp 0
transform 1 0 0 0 1 0
box -100 0 300 400
<< psubdiff >>
rect -400 -400 700 -300
rect -400 700 700 800
rect -400 -400 -300 800
rect 600 -400 700 800
<< psubdiffcont >>
rect -368 -368 668 -332
rect -368 732 668 768
rect -368 -368 -332 768
rect 632 -368 668 768
<< viali >>
rect -368 -368 668 -332
rect -368 732 668 768
rect -368 -368 -332 768
rect 632 -368 668 0
rect 632 401 668 768
<< metal1 >>
rect -374 -374 674 -326
rect -374 726 674 774
rect -374 -374 -326 774
rect 626 -374 674 774
<< labels >>
rlabel metal1 -374 0 -326 200 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string irc_ring ptap
string irc_ring_net VSS
<< end >>
