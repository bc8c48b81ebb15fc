* ----------------------------------------------------------------------
* garbled_dropped.sp -- resistor line without a value
* ----------------------------------------------------------------------
* nominal.sp plus "Rleak Y 0", which ngspice drops with "Warning: ...
* is not a valid resistor instance line, ignored!" and then runs on. The
* run must fail on that warning.

Vy    Y   0 PWL(0 0  5.195n 0  5.275n 3.3  10n 3.3  10.205n 3.3  10.325n 0
+              11.445n 0  11.525n 3.3  12.5n 3.3) r=10n
Rleak Y 0
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
