* muvec $what: $cell pin $pin, extracted view, corner $corner
$models
.include $netlist
.temp $temperature
.options gmin=$gmin

$instances

.control
* Each bias point appends its own plot to one raw file.
set filetype=binary
set appendwrite
$sweep
.endc
.end
