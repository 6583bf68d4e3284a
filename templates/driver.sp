* muvec $what: $cell, $view view, corner $corner
* Each group of states is its own circuit, loaded in turn. The operating-point
* groups switch the transient operating point off, so that a point that does
* not converge fails instead of reporting a transient value.
.control
set filetype=binary
$commands
.endc
.end
