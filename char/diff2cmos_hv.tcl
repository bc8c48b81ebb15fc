# ----------------------------------------------------------------------
# diff2cmos_hv.tcl -- characterisation arcs of diff2cmos_hv
# ----------------------------------------------------------------------
# Read by 'fulldiff char diff2cmos_hv'; the grid is char/grid.tcl. A and
# A_b switch together (legal "A ^ A_b"), at the levels of the limits.

cell       diff2cmos_hv
# three stages answer in about 0.4 ns typical and 0.7 ns slow, past
# the default 300 ps of settling after the input ramp
settle_ps  1200

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
#      name   direction  function
pin    A      input
pin    A_b    input
pin    Y      output     "A"

# ----------------------------------------------------------------------
# Arcs: related pin and edge, output and edge, sense, pair
# ----------------------------------------------------------------------
arc    A  rise   Y  rise   positive_unate  -with {A_b fall}
arc    A  fall   Y  fall   positive_unate  -with {A_b rise}

# ----------------------------------------------------------------------
# Leakage states: legal pairs only
# ----------------------------------------------------------------------
state  {A 0 A_b 1}
state  {A 1 A_b 0}
