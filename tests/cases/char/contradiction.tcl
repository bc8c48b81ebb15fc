# contradiction.tcl -- an inverting arc marked positive_unate
cell   inv_hv
pin    A  input
pin    Y  output  "!A"
arc    A  rise  Y  fall  positive_unate
state  {A 0}
