* ----------------------------------------------------------------------
* rise_slower.sp -- rise slower, more current at Y = 0
* ----------------------------------------------------------------------
* Replaces Xdut in bench/diff2cmos.sp. Vy drives Y, Bcell draws from
* VDD a current that follows Y: 250 uA at Y = 0, 90 uA at Y = 3.3 V.
* The worst edge is the rising one and the greater static current the
* first read (Y = 0); fall_slower.sp has both the other way round.
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 100 ps, from t_edge + 295 ps; crosses
*                1.65 V at t_edge + 345 ps
*   Y falling    ramp 3.3 V to 0, 60 ps, from t_edge + 185 ps; crosses
*                1.65 V at t_edge + 215 ps
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     320       345 - 25
*   delay_hl_ps     190       215 - 25
*   delay_ps_max    320       the rising edge
*   dcd_signed_ps   -260      Y high 1120 ps, low 1380 ps: 2 (190 - 320)
*   dcd_ps          260
*   istatic_ua_y0   250
*   istatic_ua_y1   90
*   istatic_ua_max  250       Y = 0
*   energy_fj       1471.14   3.3 V x (250 uA x 2.5 ns - 160 uA x 1.12 ns)
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp            Y crosses 1.65 V
*   A falls      10.00    10.185 to 10.245  10.215
*   A rises      11.25    11.545 to 11.645  11.595

Vy    Y   0 PWL(0 0  5.295n 0  5.395n 3.3  10n 3.3  10.185n 3.3  10.245n 0
+              11.545n 0  11.645n 3.3  12.5n 3.3) r=10n
Bcell VDD VSS I = 250u - 160u * v(Y) / 3.3
