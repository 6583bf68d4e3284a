* muvec stored-state leakage: $cell, $view view, corner $corner
$models
.include $netlist
.temp $temperature
.options abstol=1e-18

$instances
.end
