# own_grid.tcl -- a cell file that sets its own load axis
cell     inv_hv
pin      A  input
pin      Y  output  "!A"
arc      A  rise  Y  fall  negative_unate
arc      A  fall  Y  rise  negative_unate
state    {A 0}
load_pf  {0.01  0.02}
