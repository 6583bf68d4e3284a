* hand deck: one state of $cell, models through the kit's own .lib section
.lib $library $section
.include $netlist
.temp $temperature
.options abstol=1e-18 gmin=1e-18

$instance
vpwr vpwr 0 $vdd
vpb vpb 0 $vdd
vgnd vgnd 0 0
vnb vnb 0 0
$inputs

.control
op
print i(vpwr) i(vpb)
.endc
.end
