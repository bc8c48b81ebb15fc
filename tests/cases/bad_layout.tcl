# ----------------------------------------------------------------------
# bad_layout.tcl -- cell layout that calls an undefined procedure
# ----------------------------------------------------------------------
# Stands in for layout/inv_hv.tcl in a project copy; Magic must stop.

tpl::begin inv_hv 2
tpl::rails
undefined_procedure 1.44 0.00
