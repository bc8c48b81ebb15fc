# settle_0p001.tcl -- inv_hv with a settling time of 0.001 ps
cell       inv_hv
settle_ps  0.001
pin        A  input
pin        Y  output  "!A"
arc        A  rise  Y  fall  negative_unate
arc        A  fall  Y  rise  negative_unate
state      {A 0}
state      {A 1}
