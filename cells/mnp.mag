magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -680 777 615 778
rect 3439 777 4722 822
rect -680 772 4722 777
rect -681 730 4722 772
rect -681 522 4725 730
rect -689 -771 4735 522
<< nmoslvt >>
rect 31 0 2031 100
rect 2064 0 4064 100
<< ndiff >>
rect 0 94 31 100
rect 0 6 6 94
rect 23 6 31 94
rect 0 0 31 6
rect 2031 94 2064 100
rect 2031 6 2039 94
rect 2056 6 2064 94
rect 2031 0 2064 6
rect 4064 94 4095 100
rect 4064 6 4072 94
rect 4089 6 4095 94
rect 4064 0 4095 6
<< ndiffc >>
rect 6 6 23 94
rect 2039 6 2056 94
rect 4072 6 4089 94
<< psubdiff >>
rect -59 -116 4105 -108
rect -59 -133 -47 -116
rect 4093 -133 4105 -116
rect -59 -141 4105 -133
<< psubdiffcont >>
rect -47 -133 4093 -116
<< poly >>
rect -49 142 4064 147
rect -49 125 -41 142
rect -24 125 4064 142
rect -49 120 4064 125
rect 31 100 2031 120
rect 2064 100 4064 120
rect 31 -13 2031 0
rect 2064 -13 4064 0
<< polycont >>
rect -41 125 -24 142
<< locali >>
rect -51 125 -41 142
rect -24 125 -14 142
rect 6 94 23 102
rect 6 -2 23 6
rect 2039 94 2056 102
rect 2039 -2 2056 6
rect 4072 94 4089 102
rect 4072 -2 4089 6
rect -55 -133 -47 -116
rect 4093 -133 4101 -116
<< viali >>
rect -41 125 -24 142
rect 6 6 23 94
rect 2039 6 2056 94
rect 4072 6 4089 94
rect -47 -133 4093 -116
<< metal1 >>
rect -50 142 -15 148
rect -50 125 -41 142
rect -24 125 -15 142
rect -50 119 -15 125
rect 3 94 26 100
rect 3 6 6 94
rect 23 6 26 94
rect 3 -90 26 6
rect 2036 94 2059 100
rect 2036 6 2039 94
rect 2056 6 2059 94
rect 2036 0 2059 6
rect 4069 94 4092 192
rect 4069 6 4072 94
rect 4089 6 4092 94
rect 4069 0 4092 6
rect -53 -116 4099 -113
rect -53 -133 -47 -116
rect 4093 -133 4099 -116
rect -53 -136 4099 -133
<< labels >>
rlabel metal1 4069 162 4092 192 0 D
port 1 nsew signal bidirectional
rlabel metal1 -50 119 -15 148 0 G
port 2 nsew signal input
rlabel metal1 3 -90 26 -60 0 S
port 3 nsew signal bidirectional
rlabel metal1 -53 -136 -3 -113 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -59 -141 4105 192
<< end >>
