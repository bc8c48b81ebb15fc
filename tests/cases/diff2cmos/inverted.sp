* ----------------------------------------------------------------------
* inverted.sp -- Y = A_b, output of the wrong sense
* ----------------------------------------------------------------------
* nominal.sp with Y inverted: Y falls 240 ps after A rises and rises
* 210 ps after A falls (ramps of 120 ps and 80 ps). At edge 0 (A rises
* at 26.25 ns) Y crosses 1.65 V falling at 26.515 ns, before its next
* rising crossing (27.735 ns, after the next input edge). The deck must
* stop with the wrong-sense bench error of edge 0, never read a delay.
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp            Y crosses 1.65 V
*   A falls      10.00    10.195 to 10.275  10.235, rising
*   A rises      11.25    11.455 to 11.575  11.515, falling

Vy    Y   0 PWL(0 3.3  5.205n 3.3  5.325n 0  10n 0  10.195n 0  10.275n 3.3
+              11.455n 3.3  11.575n 0  12.5n 0) r=10n
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
