magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1260 -1260 59916 2174
<< metal1 >>
rect 16635 908 16699 914
rect 16635 856 16641 908
rect 16693 856 16699 908
rect 16635 850 16699 856
rect 25023 908 25087 914
rect 25023 856 25029 908
rect 25081 856 25087 908
rect 25023 850 25087 856
rect 41799 908 41863 914
rect 41799 856 41805 908
rect 41857 856 41863 908
rect 41799 850 41863 856
rect 50187 908 50251 914
rect 50187 856 50193 908
rect 50245 856 50251 908
rect 50187 850 50251 856
rect 8397 784 8461 790
rect 8397 732 8403 784
rect 8455 732 8461 784
rect 8397 726 8461 732
rect 18 606 8302 666
rect 18 56 64 606
rect 8406 520 8452 726
rect 16644 606 16690 850
rect 16785 784 16849 790
rect 16785 732 16791 784
rect 16843 732 16849 784
rect 16785 726 16849 732
rect 16794 520 16840 726
rect 25032 606 25078 850
rect 25173 784 25237 790
rect 25173 732 25179 784
rect 25231 732 25237 784
rect 25173 726 25237 732
rect 33411 784 33475 790
rect 33411 732 33417 784
rect 33469 732 33475 784
rect 33411 726 33475 732
rect 33561 784 33625 790
rect 33561 732 33567 784
rect 33619 732 33625 784
rect 33561 726 33625 732
rect 25182 520 25228 726
rect 33420 606 33466 726
rect 33570 520 33616 726
rect 41808 606 41854 850
rect 41949 784 42013 790
rect 41949 732 41955 784
rect 42007 732 42013 784
rect 41949 726 42013 732
rect 41958 520 42004 726
rect 50196 606 50242 850
rect 50346 606 58630 666
rect 124 56 170 112
rect 8512 56 8558 112
rect 16900 56 16946 112
rect 25288 56 25334 112
rect 33676 56 33722 112
rect 42064 56 42110 112
rect 50346 56 50392 606
rect 50452 56 50498 112
rect 0 10 58656 56
<< via1 >>
rect 16641 856 16693 908
rect 25029 856 25081 908
rect 41805 856 41857 908
rect 50193 856 50245 908
rect 8403 732 8455 784
rect 16791 732 16843 784
rect 25179 732 25231 784
rect 33417 732 33469 784
rect 33567 732 33619 784
rect 41955 732 42007 784
<< metal2 >>
rect 0 908 58656 914
rect 0 856 16641 908
rect 16693 856 25029 908
rect 25081 856 41805 908
rect 41857 856 50193 908
rect 50245 856 58656 908
rect 0 850 58656 856
rect 0 784 58656 790
rect 0 732 8403 784
rect 8455 732 16791 784
rect 16843 732 25179 784
rect 25231 732 33417 784
rect 33469 732 33567 784
rect 33619 732 41955 784
rect 42007 732 58656 784
rect 0 726 58656 732
use mnp  XA1
timestamp 1700000000
transform 1 0 25282 0 1 282
box -118 -282 8210 384
use mnp  XB1
timestamp 1700000000
transform 1 0 8506 0 1 282
box -118 -282 8210 384
use mnp  XB2
timestamp 1700000000
transform 1 0 16894 0 1 282
box -118 -282 8210 384
use mnp  XB3
timestamp 1700000000
transform 1 0 33670 0 1 282
box -118 -282 8210 384
use mnp  XB4
timestamp 1700000000
transform 1 0 42058 0 1 282
box -118 -282 8210 384
use mnp  XD1
timestamp 1700000000
transform 1 0 118 0 1 282
box -118 -282 8210 384
use mnp  XD2
timestamp 1700000000
transform 1 0 50446 0 1 282
box -118 -282 8210 384
<< labels >>
rlabel metal2 0 726 100 790 0 IN
port 1 nsew signal input
rlabel metal2 0 850 100 914 0 OUT
port 2 nsew signal output
rlabel metal1 0 10 100 56 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 58656 914
string irc_cell mirror
<< end >>
