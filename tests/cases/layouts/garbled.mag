magic
tech sky130A
magscale 1 2
<< scnmos >>
rect 40 0 fifty 50
<< ndiff >>
rect 0 0 40 50
<< end >>
