# undriven.tcl -- a two-input cell whose arc leaves B undriven
cell   nand_x
pin    A  input
pin    B  input
pin    Y  output  "!(A&B)"
arc    A  rise  Y  fall  negative_unate
state  {A 0 B 0}
