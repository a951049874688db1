magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1460 -1460 29232 3346
<< psubdiff >>
rect -200 2053 27972 2086
rect -200 -167 -167 2053
rect -133 1986 27905 2019
rect -133 -100 -100 1986
rect 27872 -100 27905 1986
rect -133 -133 27905 -100
rect 27939 -167 27972 2053
rect -200 -200 27972 -167
<< psubdiffcont >>
rect -167 2019 27939 2053
rect -167 -133 -133 2019
rect 27905 -133 27939 2019
rect -167 -167 27939 -133
<< locali >>
rect -183 2053 27955 2069
rect -183 -167 -167 2053
rect -133 2003 27905 2019
rect -133 -117 -117 2003
rect 27889 -117 27905 2003
rect -133 -133 27905 -117
rect 27939 -167 27955 2053
rect -183 -183 27955 -167
<< viali >>
rect -167 2019 27939 2053
rect -167 -133 -133 2019
rect 27905 -133 27939 2019
rect -167 -167 27939 -133
<< metal1 >>
rect -179 2053 27951 2065
rect -179 -167 -167 2053
rect -133 2007 27905 2019
rect -133 56 -121 2007
rect -133 10 20 56
rect -133 -121 -121 10
rect 27893 -121 27905 2007
rect -133 -133 27905 -121
rect 27939 -167 27951 2053
rect -179 -179 27951 -167
<< metal2 >>
rect 0 1822 100 1886
rect 0 1698 100 1762
rect 0 1574 100 1638
rect 0 1450 100 1514
rect 0 1326 100 1390
use curmon_bias  X1
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 27772 1886
<< labels >>
rlabel metal2 0 1326 100 1390 0 IN
port 1 nsew signal input
rlabel metal2 0 1450 100 1514 0 OUT1
port 2 nsew signal output
rlabel metal2 0 1574 100 1638 0 OUT2
port 3 nsew signal output
rlabel metal2 0 1698 100 1762 0 OUT3
port 4 nsew signal output
rlabel metal2 0 1822 100 1886 0 OUT4
port 5 nsew signal output
rlabel metal1 -179 -179 -121 -79 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -200 -200 27972 2086
string irc_ring_net VSS
string irc_ring ptap
<< end >>
