# switch_diff.tcl -- stand-in differential buffer, A and A_b as a pair
cell   diff2cmos_hv
pin    A    input
pin    A_b  input
pin    Y    output  "A"
arc    A  rise  Y  rise  positive_unate  -with {A_b fall}
arc    A  fall  Y  fall  positive_unate  -with {A_b rise}
state  {A 0 A_b 1}
state  {A 1 A_b 0}
