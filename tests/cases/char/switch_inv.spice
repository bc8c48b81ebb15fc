* switch_inv.spice -- stand-in inverter of ideal switches, no kit model
* Each side switches at VDD/2 through 1 kohm, so on a fast ramp the
* output is an RC step: delay 0.693 RC and 20-80 % transition ln(4) RC.
* Hand values at 10 fF: 6.93 ps and 13.86 ps. 10 fF on A; 1 Mohm from
* VDD to VSS, the only leakage: 10.89 uW at 3.3 V.
.subckt inv_hv A Y VDD VSS
spull VDD Y VDD A swhalf
spush Y VSS A VSS swhalf
cin   A VSS 10f
rleak VDD VSS 1meg
.model swhalf sw vt=1.65 vh=0 ron=1k roff=1e12
.ends inv_hv
