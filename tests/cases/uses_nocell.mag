magic
tech sky130A
magscale 1 2
timestamp 0
use nocell  nocell_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 544
<< end >>
