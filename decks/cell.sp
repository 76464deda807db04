* $title
* Device models and temperature
$models
.temp $temp

* Cell under test
.include "$netlist"
$instance

* Static supplies
$supplies

* Input sources, each set by alter before its point
$sources

* Output load capacitances, each set by alter before its point
$loads

* Solver options: gear with a tight truncation tolerance, because trapezoidal rings on the fastest ramps
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=$abstol

* Points, one transient each
.control
$points
quit
.endc
.end
