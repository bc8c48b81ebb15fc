* ----------------------------------------------------------------------
* garbled.sp -- a capacitor value that ngspice cannot read
* ----------------------------------------------------------------------
* The run must fail, not print a charge of 0.

Cg    vg_gate  VSS  twenty_ff
Cc    vg_chan  VSS  30f
