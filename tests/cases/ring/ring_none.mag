magic
tech sky130A
timestamp 0
use dev  X1
timestamp 0
transform 1 0 0 0 1 0
box -50 0 150 200
<< end >>
