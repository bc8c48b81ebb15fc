# descending_grid.tcl -- a load axis that turns back
transition_ns  {0.0186  0.05}
load_pf        {0.01    0.02   0.015}
