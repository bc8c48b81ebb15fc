* ----------------------------------------------------------------------
* stuck.sp -- Y stuck after edge 1 of the read period
* ----------------------------------------------------------------------
* nominal.sp written out edge by edge, without r=, up to Y falling at
* 27.765 ns (edge 1, A falling at 27.5 ns); Y then stays at 0. A rises
* at 28.75 ns (edge 2) and Y has no crossing after it, so the deck must
* stop with the bench error of edge 2.
*
* Y, from 5 ns (nominal.sp: rise 195 to 275 ps, fall 205 to 325 ps
* after each input edge starts):
*   input edges   A rises at 5 and 11.25 + 2.5 k ns (k = 0 to 6), falls
*                 at 10 + 2.5 k ns (k = 0 to 7)
*   last Y edge   27.705 to 27.825 ns, falling

Vy    Y   0 PWL(0 0  5.195n 0  5.275n 3.3  10.205n 3.3  10.325n 0
+              11.445n 0  11.525n 3.3  12.705n 3.3  12.825n 0  13.945n 0
+              14.025n 3.3  15.205n 3.3  15.325n 0  16.445n 0  16.525n 3.3
+              17.705n 3.3  17.825n 0  18.945n 0  19.025n 3.3  20.205n 3.3
+              20.325n 0  21.445n 0  21.525n 3.3  22.705n 3.3  22.825n 0
+              23.945n 0  24.025n 3.3  25.205n 3.3  25.325n 0  26.445n 0
+              26.525n 3.3  27.705n 3.3  27.825n 0)
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
