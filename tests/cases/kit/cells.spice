* Kit netlist cut down to the subcircuit lines the kit reader takes the port order from.

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB
+ VPWR Q
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
