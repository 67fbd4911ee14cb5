# Release and converter delay from HOLD falling at the held stage to the first
# tap edge at the converter output, in ns, from the ring block runs at each
# corner. These are placeholders until those runs give the figures.
set first_edge_slow_ns 0.20
set first_edge_fast_ns 0.12
