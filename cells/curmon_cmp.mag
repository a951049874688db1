magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1650 -1814 2542 9680
<< nwell >>
rect -390 -554 1282 8420
<< nsubdiff >>
rect -354 8351 1246 8384
rect -354 -485 -321 8351
rect -287 8284 1179 8317
rect -287 -418 -254 8284
rect 1146 -418 1179 8284
rect -287 -451 1179 -418
rect 1213 -485 1246 8351
rect -354 -518 1246 -485
<< nsubdiffcont >>
rect -321 8317 1213 8351
rect -321 -451 -287 8317
rect 1179 -451 1213 8317
rect -321 -485 1213 -451
<< locali >>
rect -337 8351 1229 8367
rect -337 -485 -321 8351
rect -287 8301 1179 8317
rect -287 -435 -271 8301
rect 1163 -435 1179 8301
rect -287 -451 1179 -435
rect 1213 -485 1229 8351
rect -337 -501 1229 -485
<< viali >>
rect -321 8317 1213 8351
rect -321 -451 -287 8317
rect 1179 -451 1213 8317
rect -321 -485 1213 -451
<< metal1 >>
rect -333 8351 1225 8363
rect -333 -485 -321 8351
rect -287 8305 1179 8317
rect -287 -439 -275 8305
rect 938 8124 984 8184
rect -100 8038 -30 8096
rect 6 -180 52 -120
rect -106 -439 -6 -252
rect 1167 -439 1179 8305
rect -287 -451 1179 -439
rect 1213 -485 1225 8351
rect -333 -497 1225 -485
use curmon_upc  X1
timestamp 1700000000
transform 1 0 0 0 1 0
box -154 -318 1046 8184
<< labels >>
rlabel metal1 938 8124 984 8184 0 D
port 1 nsew signal bidirectional
rlabel metal1 -100 8038 -30 8096 0 G
port 2 nsew signal input
rlabel metal1 6 -180 52 -120 0 S
port 3 nsew signal bidirectional
rlabel metal1 -333 -497 -275 -397 0 B
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX -390 -554 1282 8420
string irc_ring_net B
string irc_ring ntap
<< end >>
