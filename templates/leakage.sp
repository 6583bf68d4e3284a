* muvec leakage: $cell, $view view, corner $corner
$models
.include $netlist
.temp $temperature
.options abstol=1e-18

$instance

.control
* Transient operating point off, so that a point that does not converge
* fails instead of reporting a transient value.
optran 1 1 1 0 0 0
set filetype=binary
$ladder
.endc
.end
