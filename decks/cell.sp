* $title
$models
.temp $temp
.include "$netlist"
$instance
$supplies
$sources
$loads
* gear with a tight truncation tolerance: trapezoidal rings on the fastest ramps
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=$abstol
.control
$points
quit
.endc
.end
