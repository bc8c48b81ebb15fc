* ----------------------------------------------------------------------
* dcd_minus_20p5.sp -- duty-cycle distortion of -20.5 ps
* ----------------------------------------------------------------------
* dcd_20p5.sp with the two delays exchanged: Y rises 10.25 ps later than
* it falls, so its high time is 20.5 ps shorter than its low time. The
* magnitude, dcd_ps, is over the 20 ps of the diff2cmos_dcd row.
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 100 ps, from t_edge + 185.25 ps;
*                crosses 1.65 V at t_edge + 235.25 ps
*   Y falling    ramp 3.3 V to 0, 100 ps, from t_edge + 175 ps; crosses
*                1.65 V at t_edge + 225 ps
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     210.25    235.25 - 25
*   delay_hl_ps     200       225 - 25
*   delay_ps_max    210.25    the rising edge
*   dcd_signed_ps   -20.5     Y high 1239.75 ps, low 1260.25 ps:
*                             2 (200 - 210.25)
*   dcd_ps          20.5
*   istatic_ua_y0   100
*   istatic_ua_y1   100
*   istatic_ua_max  100
*   energy_fj       825       3.3 V x 100 uA x 2.5 ns
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp                  Y crosses 1.65 V
*   A falls      10.00    10.175 to 10.275        10.225
*   A rises      11.25    11.43525 to 11.53525    11.48525

Vy    Y   0 PWL(0 0  5.18525n 0  5.28525n 3.3  10n 3.3  10.175n 3.3  10.275n 0
+              11.43525n 0  11.53525n 3.3  12.5n 3.3) r=10n
Icell VDD VSS 100u
