* c1_charge -- charge of the MOS capacitor C1 against its voltage
* ----------------------------------------------------------------------
* C1 of dycml_xor2_hv is an sg13_hv_nmos of two fingers on the virtual
* ground vgnd. Each orientation of it is ramped from 0 V to 3.0 V, slowly
* enough to be quasi-static, beside an ideal reference capacitor ramped
* the same way. Orientations:
*   gate      gate on the node; drain, source and body on VSS
*   chan      gate on VDD; drain and source on the node, body on VSS
* Figures, at VC1 = 1.6, 1.8, 2.0, 2.2 and 2.4 V (suffix 1p6 to 2p4):
*   q_gate_fc_*   charge into the node from 0 V to VC1, orientation gate
*   c_gate_ff_*   q_gate_fc_* / VC1, the charge-equivalent capacitance
*   q_chan_fc_*   the same, orientation chan
*   c_chan_ff_*   the same, orientation chan
*   q_ref_fc_*    the same, 10 fF reference
*   c_ref_ff_*    the same, 10 fF reference; 10.0 within 0.5 %
* The runner supplies models and temperature; the deck has no .lib line.

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd     = 3.3
.param w_c1    = 3.5u
.param l_c1    = 2u
.param c_ref   = 10f           $ reference capacitor
.param v_ramp  = 3.0           $ ramp end voltage
.param t_ramp  = 30n           $ quasi-static ramp time
.param vc_1p6  = 1.6
.param vc_1p8  = 1.8
.param vc_2p0  = 2.0
.param vc_2p2  = 2.2
.param vc_2p4  = 2.4

* ----------------------------------------------------------------------
* Supplies and ramps
* ----------------------------------------------------------------------
* supplies
Vvdd   VDD      0 {vdd}
Vvss   VSS      0 0

* one ramp per node
Vgate  vg_gate  0 PWL(0 0 {t_ramp} {v_ramp})
Vchan  vg_chan  0 PWL(0 0 {t_ramp} {v_ramp})
Vref   vg_ref   0 PWL(0 0 {t_ramp} {v_ramp})

* ----------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------
* Tie the chan gate to {vdd}, not to a fixed 3.3 V: its channel pinches
* off near VDD - VTN, so its charge follows the corner's supply.
* pin order d g s b
XC1g   VSS      vg_gate  VSS      VSS  sg13_hv_nmos w={w_c1} l={l_c1} ng=2 m=1
XC1c   vg_chan  VDD      vg_chan  VSS  sg13_hv_nmos w={w_c1} l={l_c1} ng=2 m=1
Cref   vg_ref   VSS      {c_ref}

* Ramp over 30 ns: a 60 ns ramp moves every figure by under 0.01 %.
.tran 10p {t_ramp}

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Integrate -i(V): a source's current is negative while it feeds its
* node. The ramp reaches VC1 at t_ramp * VC1 / v_ramp.
* charge from 0 V to VC1
.meas tran q_gate_fc_1p6  integ par('-1e15 * i(Vgate)') from=0 to={t_ramp * vc_1p6 / v_ramp}
.meas tran q_gate_fc_1p8  integ par('-1e15 * i(Vgate)') from=0 to={t_ramp * vc_1p8 / v_ramp}
.meas tran q_gate_fc_2p0  integ par('-1e15 * i(Vgate)') from=0 to={t_ramp * vc_2p0 / v_ramp}
.meas tran q_gate_fc_2p2  integ par('-1e15 * i(Vgate)') from=0 to={t_ramp * vc_2p2 / v_ramp}
.meas tran q_gate_fc_2p4  integ par('-1e15 * i(Vgate)') from=0 to={t_ramp * vc_2p4 / v_ramp}
.meas tran q_chan_fc_1p6  integ par('-1e15 * i(Vchan)') from=0 to={t_ramp * vc_1p6 / v_ramp}
.meas tran q_chan_fc_1p8  integ par('-1e15 * i(Vchan)') from=0 to={t_ramp * vc_1p8 / v_ramp}
.meas tran q_chan_fc_2p0  integ par('-1e15 * i(Vchan)') from=0 to={t_ramp * vc_2p0 / v_ramp}
.meas tran q_chan_fc_2p2  integ par('-1e15 * i(Vchan)') from=0 to={t_ramp * vc_2p2 / v_ramp}
.meas tran q_chan_fc_2p4  integ par('-1e15 * i(Vchan)') from=0 to={t_ramp * vc_2p4 / v_ramp}
.meas tran q_ref_fc_1p6   integ par('-1e15 * i(Vref)')  from=0 to={t_ramp * vc_1p6 / v_ramp}
.meas tran q_ref_fc_1p8   integ par('-1e15 * i(Vref)')  from=0 to={t_ramp * vc_1p8 / v_ramp}
.meas tran q_ref_fc_2p0   integ par('-1e15 * i(Vref)')  from=0 to={t_ramp * vc_2p0 / v_ramp}
.meas tran q_ref_fc_2p2   integ par('-1e15 * i(Vref)')  from=0 to={t_ramp * vc_2p2 / v_ramp}
.meas tran q_ref_fc_2p4   integ par('-1e15 * i(Vref)')  from=0 to={t_ramp * vc_2p4 / v_ramp}

* charge-equivalent capacitance
.meas tran c_gate_ff_1p6  param='q_gate_fc_1p6 / vc_1p6'
.meas tran c_gate_ff_1p8  param='q_gate_fc_1p8 / vc_1p8'
.meas tran c_gate_ff_2p0  param='q_gate_fc_2p0 / vc_2p0'
.meas tran c_gate_ff_2p2  param='q_gate_fc_2p2 / vc_2p2'
.meas tran c_gate_ff_2p4  param='q_gate_fc_2p4 / vc_2p4'
.meas tran c_chan_ff_1p6  param='q_chan_fc_1p6 / vc_1p6'
.meas tran c_chan_ff_1p8  param='q_chan_fc_1p8 / vc_1p8'
.meas tran c_chan_ff_2p0  param='q_chan_fc_2p0 / vc_2p0'
.meas tran c_chan_ff_2p2  param='q_chan_fc_2p2 / vc_2p2'
.meas tran c_chan_ff_2p4  param='q_chan_fc_2p4 / vc_2p4'
.meas tran c_ref_ff_1p6   param='q_ref_fc_1p6 / vc_1p6'
.meas tran c_ref_ff_1p8   param='q_ref_fc_1p8 / vc_1p8'
.meas tran c_ref_ff_2p0   param='q_ref_fc_2p0 / vc_2p0'
.meas tran c_ref_ff_2p2   param='q_ref_fc_2p2 / vc_2p2'
.meas tran c_ref_ff_2p4   param='q_ref_fc_2p4 / vc_2p4'

.end
