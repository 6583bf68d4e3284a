"""State-dependent leakage of sky130_fd_sc_hd cells, measured from layout."""
