* ----------------------------------------------------------------------
* dcd_20p5.sp -- duty-cycle distortion of +20.5 ps
* ----------------------------------------------------------------------
* Replaces Xdut in bench/diff2cmos.sp. Vy drives Y, Icell draws 100 uA
* from VDD. Y falls 10.25 ps later than it rises, so its high time is
* 20.5 ps longer than its low time, over the 20 ps of the diff2cmos_dcd
* row.
*
* Timing (each input edge starts at t_edge, 50 ps long; the input
* differential crosses 0 at t_edge + 25 ps):
*   Y rising     ramp 0 to 3.3 V, 100 ps, from t_edge + 175 ps; crosses
*                1.65 V at t_edge + 225 ps
*   Y falling    ramp 3.3 V to 0, 100 ps, from t_edge + 185.25 ps;
*                crosses 1.65 V at t_edge + 235.25 ps
*
* Hand values:
*   figure          value     from
*   delay_lh_ps     200       225 - 25
*   delay_hl_ps     210.25    235.25 - 25
*   delay_ps_max    210.25    the falling edge
*   dcd_signed_ps   +20.5     Y high 1260.25 ps, low 1239.75 ps:
*                             2 (210.25 - 200)
*   dcd_ps          20.5
*   istatic_ua_y0   100
*   istatic_ua_y1   100
*   istatic_ua_max  100
*   energy_fj       825       3.3 V x 100 uA x 2.5 ns
*
* Y, 10 ns to 12.5 ns:
*   input edge   starts   Y ramp                  Y crosses 1.65 V
*   A falls      10.00    10.18525 to 10.28525    10.23525
*   A rises      11.25    11.425 to 11.525        11.475

Vy    Y   0 PWL(0 0  5.175n 0  5.275n 3.3  10n 3.3  10.18525n 3.3  10.28525n 0
+              11.425n 0  11.525n 3.3  12.5n 3.3) r=10n
Icell VDD VSS 100u
