* Kit netlist with its subcircuit lines cut off.
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
