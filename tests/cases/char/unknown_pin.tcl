# unknown_pin.tcl -- an arc from a pin the cell does not have
cell   inv_hv
pin    A  input
pin    Y  output  "!A"
arc    B  rise  Y  fall  negative_unate
state  {A 0}
