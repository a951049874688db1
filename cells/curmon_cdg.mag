magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -630 -630 1616 1470
<< metal4 >>
rect 393 370 493 470
rect 942 370 978 470
use sky130_fd_pr__cap_mim_m3_1_7D4UXW  XC1
timestamp 1700000000
transform 1 0 493 0 1 420
box -493 -420 493 420
<< labels >>
rlabel metal4 393 370 443 420 0 C0
port 1 nsew signal bidirectional
rlabel metal4 942 370 978 420 0 C1
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 986 840
string irc_cell mimcap
<< end >>
