* muvec junction sweep: $cell devices $names, corner $corner
$models
.temp $temperature
.options gmin=$gmin abstol=$abstol

* Drain and source of each device at the sweep, gate and bulk at ground;
* pfets sit on the mirrored node, so that every junction is reverse biased.
.subckt $subcircuit high low
$devices
.ends
xcell high low $subcircuit
vhigh high 0 0
elow low 0 high 0 -1

.control
option gmin=$gmin abstol=$abstol
optran 1 1 1 0 0 0
set filetype=binary
$saves
dc vhigh 0 $top $step
write $raw
echo $marker
option
.endc
.end
