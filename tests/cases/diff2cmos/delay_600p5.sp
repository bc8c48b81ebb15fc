* ----------------------------------------------------------------------
* delay_600p5.sp -- rising delay just past 600 ps
* ----------------------------------------------------------------------
* Replaces Xdut in bench/diff2cmos.sp. Vy drives Y, Icell draws 100 uA
* from VDD. The rising delay is 600.5 ps, over the 600 ps of the
* diff2cmos_delay row, the falling one 599.5 ps, under it.
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 100 ps, from t_edge + 575.5 ps;
*                crosses 1.65 V at t_edge + 625.5 ps
*   Y falling    ramp 3.3 V to 0, 100 ps, from t_edge + 574.5 ps;
*                crosses 1.65 V at t_edge + 624.5 ps
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     600.5     625.5 - 25
*   delay_hl_ps     599.5     624.5 - 25
*   delay_ps_max    600.5     the rising edge
*   dcd_signed_ps   -2        2 (599.5 - 600.5)
*   dcd_ps          2
*   istatic_ua_y0   100
*   istatic_ua_y1   100
*   istatic_ua_max  100
*   energy_fj       825       3.3 V x 100 uA x 2.5 ns
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp                Y crosses 1.65 V
*   A falls      10.00    10.5745 to 10.6745    10.6245
*   A rises      11.25    11.8255 to 11.9255    11.8755

Vy    Y   0 PWL(0 0  5.5755n 0  5.6755n 3.3  10n 3.3  10.5745n 3.3  10.6745n 0
+              11.8255n 0  11.9255n 3.3  12.5n 3.3) r=10n
Icell VDD VSS 100u
