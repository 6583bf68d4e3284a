* muvec stored-state write: $cell, $view view, corner $corner
$models
.include $netlist
.temp $temperature
.options method=gear

$instances
.end
