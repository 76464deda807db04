magic
tech sky130A
magscale 1 2
<< scnmos >>
rect 40 0 50 50
rect 120 0 140 50
<< ndiff >>
rect 0 0 40 50
rect 50 0 120 50
rect 140 0 200 50
<< end >>
