magic
tech sky130A
magscale 1 2
<< scnmos >>
rect 60 0 80 50
rect 150 0 160 50
<< ndiff >>
rect 0 0 60 50
rect 80 0 150 50
rect 160 0 200 50
<< end >>
