# ----------------------------------------------------------------------
# grid.tcl -- characterisation grid of the fulldiff_hv library
# ----------------------------------------------------------------------
# Input transition (20 % to 80 %) by output load, shared by every row
# cell: one pair of Liberty templates serves the whole library.

# 18.6 ps is the kit's least index, so tables meet at that point
transition_ns  {0.0186  0.05   0.1    0.2    0.35   0.6    1.0    1.6    2.5}

# 5 fF to 30 fF workload lies inside; points close at the bend below 6 fF
load_pf        {0.001   0.003  0.006  0.012  0.024  0.04   0.064  0.1}
