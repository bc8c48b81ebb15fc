* ----------------------------------------------------------------------
* ideal.sp -- ideal capacitors in place of C1's two orientations
* ----------------------------------------------------------------------
* bench/c1_charge.sp with XC1g and XC1c replaced. Hand values: Q = C x VC1
* and Q / VC1 = C at every VC1:
*   gate  20 fF   q_gate_fc_1p6 32.0  q_gate_fc_2p4 48.0  c_gate_ff_* 20.0
*   chan  30 fF   q_chan_fc_1p6 48.0  q_chan_fc_2p4 72.0  c_chan_ff_* 30.0
* A swapped pair (gate and chan) or a factor of 2 is far outside.

Cg    vg_gate  VSS  20f
Cc    vg_chan  VSS  30f
