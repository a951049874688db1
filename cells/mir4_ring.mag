magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1460 -1460 60116 2374
<< psubdiff >>
rect -200 1081 58856 1114
rect -200 -167 -167 1081
rect -133 1014 58789 1047
rect -133 -100 -100 1014
rect 58756 -100 58789 1014
rect -133 -133 58789 -100
rect 58823 -167 58856 1081
rect -200 -200 58856 -167
<< psubdiffcont >>
rect -167 1047 58823 1081
rect -167 -133 -133 1047
rect 58789 -133 58823 1047
rect -167 -167 58823 -133
<< locali >>
rect -183 1081 58839 1097
rect -183 -167 -167 1081
rect -133 1031 58789 1047
rect -133 -117 -117 1031
rect 58773 -117 58789 1031
rect -133 -133 58789 -117
rect 58823 -167 58839 1081
rect -183 -183 58839 -167
<< viali >>
rect -167 1047 58823 1081
rect -167 -133 -133 1047
rect 58789 -133 58823 1047
rect -167 -167 58823 -133
<< metal1 >>
rect -179 1081 58835 1093
rect -179 -167 -167 1081
rect -133 1035 58789 1047
rect -133 56 -121 1035
rect -133 10 20 56
rect -133 -121 -121 10
rect 58777 -121 58789 1035
rect -133 -133 58789 -121
rect 58823 -167 58835 1081
rect -179 -179 58835 -167
<< metal2 >>
rect 0 850 100 914
rect 0 726 100 790
use mir4  X1
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 58656 914
<< labels >>
rlabel metal2 0 726 100 790 0 IN
port 1 nsew signal input
rlabel metal2 0 850 100 914 0 OUT
port 2 nsew signal output
rlabel metal1 -179 -179 -121 -79 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -200 -200 58856 1114
string irc_ring_net VSS
string irc_ring ptap
<< end >>
