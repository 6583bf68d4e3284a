* muvec device $run: $device ($model, W = $width um, L = $length um), corner $corner
$models
.temp $temperature
.options gmin=$gmin abstol=$abstol

$instances

.control
* The options are set again on the loaded circuit, and printed after the last
* analysis, where the log check reads the values the run used.
option gmin=$gmin abstol=$abstol
optran 1 1 1 0 0 0
set filetype=binary
set appendwrite
$saves
$commands
echo $marker
option
.endc
.end
