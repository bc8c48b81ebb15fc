# syntax.tcl -- a cell file that is not Tcl: an unclosed brace
cell   inv_hv
state  {A 0
