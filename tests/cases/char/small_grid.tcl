# small_grid.tcl -- a 2 x 2 grid for the stand-in runs
transition_ns  {0.0186  0.05}
load_pf        {0.01    0.02}
