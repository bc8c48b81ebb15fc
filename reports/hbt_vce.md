# cml_xor2_hbt npn13G2 breakdown

Largest Vce, reverse VBE and forward VBC of every npn13G2 of `cml_xor2_hbt`,
biased by `bias_hbt`, on the extracted netlists
`build/extracted/cml_xor2_hbt.spice` and `build/extracted/bias_hbt.spice`,
which `signoff extract` writes and every sign-off check simulates. Written
by `fulldiff breakdown` from the sources at commit 3db1f32. Bench
`bench/cml_xor2_hbt.sp` with 5 fF on each output and the inputs high at VDD
and low at in_lo x VDD for in_lo 0.85 and 0.80, one ngspice run each; each
value below is the larger of the two runs, with its in_lo in brackets.
Limits: the kit's BVCEO is 1.4 V minimum and 1.6 V typical, and the
specification's Vce rows hold 1.4 V; its BVEBO is 1.0 V, which the reverse
VBE rows hold; forward VBC of 0.3 V is a printed stretch row
(`cml_xor2_hbt_vbc`) and gates nothing. A value past its limit is marked
"over".

## 1. Conditions

The bench runs at six conditions: each corner of the locked limits, and each
corner's process and model sections at the supply and temperature of the
rows `cml_xor2_hbt_vce_cold` and `cml_xor2_hbt_vce_hot`. The table lists
them.

| Condition | Process | Model sections | VDD (V) | Temperature (C) | From |
|---|---|---|---:|---:|---|
| typ_3p3V_25C | tt | mos_tt, res_typ, cap_typ, hbt_typ, dio_tt | 3.3 | 25 | corner typ_3p3V_25C |
| typ_3p6V_m40C | tt | mos_tt, res_typ, cap_typ, hbt_typ, dio_tt | 3.6 | -40 | corner typ_3p3V_25C, row cml_xor2_hbt_vce_cold |
| typ_3p6V_125C | tt | mos_tt, res_typ, cap_typ, hbt_typ, dio_tt | 3.6 | 125 | corner typ_3p3V_25C, row cml_xor2_hbt_vce_hot |
| slow_3p0V_125C | ss | mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss | 3.0 | 125 | corner slow_3p0V_125C |
| slow_3p6V_m40C | ss | mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss | 3.6 | -40 | corner slow_3p0V_125C, row cml_xor2_hbt_vce_cold |
| slow_3p6V_125C | ss | mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss | 3.6 | 125 | corner slow_3p0V_125C, row cml_xor2_hbt_vce_hot |

## 2. Vce

The table gives the largest V(c) - V(e) of each npn13G2 over the whole
transient, in V, at each condition; the limit is 1.4 V.

| Device | Role | typ_3p3V_25C | typ_3p6V_m40C | typ_3p6V_125C | slow_3p0V_125C | slow_3p6V_m40C | slow_3p6V_125C |
|---|---|---:|---:|---:|---:|---:|---:|
| Q1 | upper quad | 1.140 (0.80) | 1.240 (0.80) | 1.044 (0.80) | 0.993 (0.80) | 1.240 (0.80) | 1.053 (0.80) |
| Q2 | upper quad | 1.136 (0.80) | 1.236 (0.80) | 1.039 (0.80) | 0.989 (0.80) | 1.237 (0.80) | 1.048 (0.80) |
| Q3 | upper quad | 1.135 (0.80) | 1.235 (0.80) | 1.039 (0.80) | 0.989 (0.80) | 1.236 (0.80) | 1.047 (0.80) |
| Q4 | upper quad | 1.138 (0.80) | 1.238 (0.80) | 1.042 (0.80) | 0.992 (0.80) | 1.239 (0.80) | 1.052 (0.80) |
| Q5 | lower pair | 1.200 (0.80) | 1.280 (0.80) | 1.144 (0.80) | 1.074 (0.80) | 1.295 (0.80) | 1.146 (0.80) |
| Q6 | lower pair | 1.199 (0.80) | 1.283 (0.80) | 1.145 (0.80) | 1.075 (0.80) | 1.293 (0.80) | 1.148 (0.80) |
| Q7 | tail | 0.741 (0.80) | 0.837 (0.80) | 1.300 (0.80) | 0.782 (0.80) | 0.860 (0.80) | 1.331 (0.80) |
| Q8 | B follower | 1.120 (0.80) | 1.211 (0.80) | 1.011 (0.80) | 0.982 (0.80) | 1.219 (0.80) | 1.020 (0.80) |
| Q9 | B follower | 1.116 (0.80) | 1.208 (0.80) | 1.007 (0.80) | 0.979 (0.80) | 1.216 (0.80) | 1.016 (0.80) |

## 3. Reverse VBE

The table gives the largest V(e) - V(b) of each npn13G2 over the whole
transient, in V, at each condition; the limit is 1.0 V.

| Device | Role | typ_3p3V_25C | typ_3p6V_m40C | typ_3p6V_125C | slow_3p0V_125C | slow_3p6V_m40C | slow_3p6V_125C |
|---|---|---:|---:|---:|---:|---:|---:|
| Q1 | upper quad | -0.097 (0.80) | -0.108 (0.80) | 0.082 (0.80) | -0.044 (0.80) | -0.111 (0.80) | 0.078 (0.80) |
| Q2 | upper quad | -0.097 (0.80) | -0.109 (0.80) | 0.082 (0.80) | -0.043 (0.80) | -0.112 (0.80) | 0.078 (0.80) |
| Q3 | upper quad | -0.097 (0.80) | -0.108 (0.80) | 0.082 (0.80) | -0.044 (0.80) | -0.111 (0.80) | 0.077 (0.80) |
| Q4 | upper quad | -0.098 (0.80) | -0.110 (0.80) | 0.081 (0.80) | -0.045 (0.80) | -0.113 (0.80) | 0.076 (0.80) |
| Q5 | lower pair | -0.223 (0.80) | -0.228 (0.80) | -0.061 (0.80) | -0.183 (0.80) | -0.234 (0.80) | -0.065 (0.80) |
| Q6 | lower pair | -0.221 (0.80) | -0.227 (0.80) | -0.058 (0.80) | -0.179 (0.80) | -0.233 (0.80) | -0.061 (0.80) |
| Q7 | tail | -0.873 (0.80) | -0.937 (0.80) | -0.767 (0.80) | -0.773 (0.80) | -0.943 (0.80) | -0.772 (0.80) |
| Q8 | B follower | -0.678 (0.80) | -0.789 (0.80) | -0.524 (0.80) | -0.511 (0.80) | -0.758 (0.80) | -0.500 (0.80) |
| Q9 | B follower | -0.676 (0.80) | -0.788 (0.80) | -0.522 (0.80) | -0.509 (0.80) | -0.757 (0.80) | -0.499 (0.80) |

## 4. Forward VBC

The table gives the largest V(b) - V(c) of each npn13G2 over the whole
transient, in V, at each condition; the bound of 0.3 V is printed and gates
nothing.

| Device | Role | typ_3p3V_25C | typ_3p6V_m40C | typ_3p6V_125C | slow_3p0V_125C | slow_3p6V_m40C | slow_3p6V_125C |
|---|---|---:|---:|---:|---:|---:|---:|
| Q1 | upper quad | 0.671 over (0.80) | 0.743 over (0.80) | 0.612 over (0.80) | 0.534 over (0.80) | 0.722 over (0.80) | 0.578 over (0.80) |
| Q2 | upper quad | 0.611 over (0.85) | 0.689 over (0.80) | 0.568 over (0.85) | 0.506 over (0.85) | 0.656 over (0.80) | 0.536 over (0.85) |
| Q3 | upper quad | 0.636 over (0.80) | 0.716 over (0.80) | 0.584 over (0.80) | 0.517 over (0.80) | 0.686 over (0.80) | 0.550 over (0.80) |
| Q4 | upper quad | 0.654 over (0.80) | 0.728 over (0.80) | 0.594 over (0.80) | 0.515 over (0.80) | 0.705 over (0.80) | 0.559 over (0.80) |
| Q5 | lower pair | 0.339 over (0.80) | 0.372 over (0.80) | 0.350 over (0.80) | 0.292 (0.80) | 0.370 over (0.80) | 0.338 over (0.80) |
| Q6 | lower pair | 0.336 over (0.80) | 0.369 over (0.80) | 0.345 over (0.80) | 0.288 (0.80) | 0.366 over (0.80) | 0.333 over (0.80) |
| Q7 | tail | 0.389 over (0.80) | 0.389 over (0.80) | -0.254 (0.80) | 0.212 (0.80) | 0.368 over (0.80) | -0.282 (0.80) |
| Q8 | B follower | 0.459 over (0.80) | 0.495 over (0.85) | 0.550 over (0.80) | 0.462 over (0.80) | 0.490 over (0.85) | 0.564 over (0.80) |
| Q9 | B follower | 0.464 over (0.80) | 0.495 over (0.85) | 0.557 over (0.80) | 0.468 over (0.80) | 0.491 over (0.85) | 0.571 over (0.80) |

## 5. Worst values

The table gives the worst value of each figure over every device and
condition, where it occurred, and how many of the 54 values of its table are
past the limit. A Vce or reverse VBE past its limit ends the command with a
non-zero exit status once this report is written; forward VBC is printed
only.

| Figure | Limit (V) | Worst (V) | Device | Condition | in_lo | Values over |
|---|---:|---:|---|---|---:|---:|
| Vce | 1.4 | 1.331 | Q7 (tail) | slow_3p6V_125C | 0.80 | 0 of 54 |
| Reverse VBE | 1.0 | 0.082 | Q2 (upper quad) | typ_3p6V_125C | 0.80 | 0 of 54 |
| Forward VBC | 0.3 | 0.743 | Q1 (upper quad) | typ_3p6V_m40C | 0.80 | 49 of 54 |
