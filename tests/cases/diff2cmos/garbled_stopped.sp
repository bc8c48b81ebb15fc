* ----------------------------------------------------------------------
* garbled_stopped.sp -- capacitor value written as a word
* ----------------------------------------------------------------------
* nominal.sp plus "Cleak Y 0 ten_ff": ngspice finds no model ten_ff,
* runs nothing and exits with status 1, printing no "bench error:"
* line. bench::run_deck must fail.

Vy    Y   0 PWL(0 0  5.195n 0  5.275n 3.3  10n 3.3  10.205n 3.3  10.325n 0
+              11.445n 0  11.525n 3.3  12.5n 3.3) r=10n
Cleak Y 0 ten_ff
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
