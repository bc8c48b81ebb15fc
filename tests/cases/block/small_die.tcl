# ----------------------------------------------------------------------
# small_die.tcl -- too small a floorplan for the block's 36 cells
# ----------------------------------------------------------------------
# 2 rows of 20 sites hold 40 sites; the 35 inv_hv and diff2cmos_hv need 85.

set core_rows       2
set core_sites      20
set margin_x_sites  3
set margin_y_rows   1
