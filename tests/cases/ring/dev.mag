magic
tech sky130A
timestamp 0
<< nmoslvt >>
rect 0 0 100 200
<< ndiff >>
rect -50 0 0 200
rect 100 0 150 200
<< end >>
