* ----------------------------------------------------------------------
* nominal.sp -- stand-in output, fall slower than rise
* ----------------------------------------------------------------------
* Replaces Xdut in bench/diff2cmos.sp. Vy drives Y, Bcell draws from
* VDD a current that follows Y: 120 uA at Y = 0, 180 uA at Y = 3.3 V.
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 80 ps, from t_edge + 195 ps; crosses
*                1.65 V at t_edge + 235 ps
*   Y falling    ramp 3.3 V to 0, 120 ps, from t_edge + 205 ps; crosses
*                1.65 V at t_edge + 265 ps
*   r=10n repeats the 10 ns to 12.5 ns period, as the deck's inputs
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     210       235 - 25
*   delay_hl_ps     240       265 - 25
*   delay_ps_max    240       the falling edge
*   dcd_signed_ps   +60       Y high 1280 ps, low 1220 ps; input 1250,
*                             1250: (1280 - 1220) - 0 = 2 (240 - 210)
*   dcd_ps          60
*   istatic_ua_y0   120       Y = 0 at 4.99 ns
*   istatic_ua_y1   180       Y = 3.3 V at 9.99 ns
*   istatic_ua_max  180       Y = 1
*   energy_fj       1243.44   3.3 V x (120 uA x 2.5 ns + 60 uA x 1.28 ns):
*                             each ramp is linear about its crossing, so
*                             Y / 3.3 V integrates to the high time
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp            Y crosses 1.65 V
*   A falls      10.00    10.205 to 10.325  10.265
*   A rises      11.25    11.445 to 11.525  11.485

Vy    Y   0 PWL(0 0  5.195n 0  5.275n 3.3  10n 3.3  10.205n 3.3  10.325n 0
+              11.445n 0  11.525n 3.3  12.5n 3.3) r=10n
Bcell VDD VSS I = 120u + 60u * v(Y) / 3.3
