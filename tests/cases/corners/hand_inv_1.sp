* hand deck: sky130_fd_sc_hd__inv_1 with A high, models through the kit's own .lib section
.lib $library $section
.include $netlist
.temp $temperature
.options abstol=1e-18 gmin=1e-18

xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
vpwr vpwr 0 $vdd
vpb vpb 0 $vdd
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 $vdd

.control
op
print i(vpwr) i(vpb)
.endc
.end
