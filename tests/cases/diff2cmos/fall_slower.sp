* ----------------------------------------------------------------------
* fall_slower.sp -- fall slower, more current at Y = 1
* ----------------------------------------------------------------------
* rise_slower.sp with the delays and currents of the two senses
* exchanged: 90 uA at Y = 0, 250 uA at Y = 3.3 V. The worst edge is the
* falling one and the greater static current the second read (Y = 1).
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 100 ps, from t_edge + 165 ps; crosses
*                1.65 V at t_edge + 215 ps
*   Y falling    ramp 3.3 V to 0, 60 ps, from t_edge + 315 ps; crosses
*                1.65 V at t_edge + 345 ps
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     190       215 - 25
*   delay_hl_ps     320       345 - 25
*   delay_ps_max    320       the falling edge
*   dcd_signed_ps   +260      Y high 1380 ps, low 1120 ps: 2 (320 - 190)
*   dcd_ps          260
*   istatic_ua_y0   90
*   istatic_ua_y1   250
*   istatic_ua_max  250       Y = 1
*   energy_fj       1471.14   3.3 V x (90 uA x 2.5 ns + 160 uA x 1.38 ns)
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp            Y crosses 1.65 V
*   A falls      10.00    10.315 to 10.375  10.345
*   A rises      11.25    11.415 to 11.515  11.465

Vy    Y   0 PWL(0 0  5.165n 0  5.265n 3.3  10n 3.3  10.315n 3.3  10.375n 0
+              11.415n 0  11.515n 3.3  12.5n 3.3) r=10n
Bcell VDD VSS I = 90u + 160u * v(Y) / 3.3
