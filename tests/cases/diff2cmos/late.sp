* ----------------------------------------------------------------------
* late.sp -- Y rises only after the next input edge
* ----------------------------------------------------------------------
* nominal.sp, except that Y rises 1300 ps after the input differential
* crosses 0: at edge 0 (A rises at 26.25 ns) Y crosses 1.65 V rising at
* 27.575 ns, after A starts to fall at 27.5 ns, and falls 240 ps after
* that fall. The first crossing after edge 0 is of the right sense, so
* the deck must stop with the late-crossing bench error of edge 0.
*
* Y, 11.25 ns to 13.75 ns (r=11.25n repeats this period):
*   input edge   starts   Y ramp            Y crosses 1.65 V
*   A rises      11.25    12.535 to 12.615  12.575
*   A falls      12.50    12.705 to 12.825  12.765

Vy    Y   0 PWL(0 0  5.195n 0  5.275n 3.3  10.205n 3.3  10.325n 0  11.25n 0
+              12.535n 0  12.615n 3.3  12.705n 3.3  12.825n 0  13.75n 0) r=11.25n
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
