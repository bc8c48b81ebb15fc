* switch_diff.spice -- stand-in differential buffer of ideal switches, no kit model
* Y follows the sign of A - A_b through 1 kohm each side, so on a fast
* ramp of the pair the output is an RC step: delay 0.693 RC and 20-80 %
* transition ln(4) RC, 6.93 ps and 13.86 ps at 10 fF. 10 fF on A, 20 fF
* on A_b. Leakage: 1 Mohm from VDD to VSS, and 1 uS and 2 uS sources
* that draw VDD - A and VDD - A_b from VDD without loading the pins. At
* 3.3 V with the pins at 2.805 V and 3.3 V: 10.89 + 1.6335 = 12.5235 uW
* with A low, 10.89 + 3.267 = 14.157 uW with A_b low.
.subckt diff2cmos_hv A A_b Y VDD VSS
spull    VDD Y   A   A_b swzero
spush    Y   VSS A_b A   swzero
cin      A   VSS 10f
cin_b    A_b VSS 20f
rleak    VDD VSS 1meg
gsense   VDD VSS VDD A   1u
gsense_b VDD VSS VDD A_b 2u
.model swzero sw vt=0 vh=0 ron=1k roff=1e12
.ends diff2cmos_hv
