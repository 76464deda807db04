* $title
* Played-back driver, a 1 V step through Rsw/ln 2 into the load capacitor
* The step's corners, the resistor and the capacitor are set by alter before each point
vstep step 0 pwl(0 0 1 0)
rdrive step out 1k
cload out 0 1e-15

* Points, one transient each
.control
$points
quit
.endc
.end
