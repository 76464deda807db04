* $title
* Step source, 0 V to 1 V in 1 ps
vstep step 0 $step

* Ideal pair on the step itself and driven pair behind rdrive_*, each element set by alter before its point
$circuits

* Solver options: the default trapezoidal rule, because gear put a 79 ps ladder delay 5 fs from its exact
* solution where trapezoidal put it 1.6 fs away
.option noinit

* Points, one transient each
.control
$points
quit
.endc
.end
