"""State-dependent leakage of standard cells, measured from their own layout."""
