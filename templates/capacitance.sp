* muvec capacitance: $cell pin $pin, extracted view, corner $corner
$models
.include $netlist
.temp $temperature
* Gear integration, because trapezoidal rings step to step after each ramp
* corner and the settle check reads the current at the window's end. The
* tight reltol and chgtol let ngspice take long steps in the holds and still
* follow each ramp.
.options method=gear reltol=1e-4 chgtol=1e-18 gmin=$gmin

$instances

.save $saves
.control
* Each side state appends its own plot to one raw file.
set filetype=binary
set appendwrite
$runs
.endc
.end
