# ----------------------------------------------------------------------
# floorplan.tcl -- core and margins of the routed block
# ----------------------------------------------------------------------
# Sourced by block/route.tcl. Whole rows and sites, so the core's origin
# lies on both routing grids (5.04 um is 12 Metal1 tracks, 1.44 um is 3
# Metal2 tracks). 35 inv_hv of 2 sites and one diff2cmos_hv of 15 fill
# 85 of 168 sites (51 %).

set core_rows       6       ;# 30.24 um
set core_sites      28      ;# 40.32 um
set margin_x_sites  3       ;# 4.32 um each side, pins and straps
set margin_y_rows   1       ;# 5.04 um top and bottom
