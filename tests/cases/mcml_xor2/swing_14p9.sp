* ----------------------------------------------------------------------
* swing_14p9.sp -- least swing just under the 15 % row
* ----------------------------------------------------------------------
* nominal.sp, except that in pair 11 Y falls only to 2.8083 V:
* swing_pct_11 = 100 (3.3 - 2.8083) / 3.3 = 14.9, under the row's 15.
*   swing_pct_min 14.9 (11)   swing_pct_max 35 (10)

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.8083
+              7.6n 2.8083  7.7n 3.168   10.1n 3.168   10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
