* bias -- bias_hbt bench: start-up, npn13G2 voltages and tail currents
* ----------------------------------------------------------------------
* Ramps VDD from 0 over 1 us, so the start-up path must lift the
* reference loop out of its zero-current state and past the low
* currents at which its diodes are off and its gain is 1, then holds
* it. VBN drives a replica of the mcml_xor2_hv tail, VBQ a replica of
* the HBT tail: an npn13G2 over an rsil of about 0.8 V at 500 uA
* (architecture, section 3). Figures (doc/measurements.md):
*   vce_max_v          largest V(c) - V(e) over the whole transient,
*                      every npn13G2 of bias_hbt (Q1, Q2, Q3 to Q10)
*   vbe_reverse_max_v  largest V(e) - V(b), same devices and time;
*                      negative while all conduct
*   i_err_pct_max      largest deviation of a replica tail's settled
*                      current from its design value
* A settled tail current under half its design value means the loop did
* not start: the run ends with a bench error and exit status 1.

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd         = 3.3
.param cl          = 10f      $ common bench parameter, unused here
.param in_hi       = 1.0      $ common bench parameter, unused here
.param in_lo       = 0.85     $ common bench parameter, unused here
.param iload       = 0        $ common bench parameter, unused here
.param ramp        = 1u       $ VDD rise from 0
.param v_tail_mcml = 0.8      $ tail drain of mcml_xor2_hv
.param v_col_hbt   = 2.0      $ collector of the HBT tail
.param i_mcml_ua   = 140      $ design value, MCML tail
.param i_hbt_ua    = 500      $ design value, HBT tail
* design values as vectors of the .control section
.csparam i_mcml_design_ua = {i_mcml_ua}
.csparam i_hbt_design_ua  = {i_hbt_ua}

* ----------------------------------------------------------------------
* Supply, cell and replica tails
* ----------------------------------------------------------------------
Vvdd   VDD  0 PWL(0 0 {ramp} {vdd})
Vvss   VSS  0 0
Xdut   VBN VBQ VDD VSS bias_hbt
* MCML tail: M9 of mcml_xor2_hv
XMtail tail_n VBN VSS VSS sg13_hv_nmos w=24.0u l=1.0u ng=12 m=1
Vtail  tail_n 0 {v_tail_mcml}
* HBT tail: npn13G2 over 1.6 kohm of rsil
XQtail col_q VBQ emit_q VSS npn13G2 Nx=1
XRtail emit_q VSS VSS rsil w=1e-6 l=228e-6 m=1 b=0
Vcol   col_q 0 {v_col_hbt}

.tran 1n 3u

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Nets of bias_hbt: Q1 has C and B on a, E on VSS; Q2 has C and B on
* VBQ, E on e2; Q3 to Q10 have C and B on p, E on VSS, so one figure
* (q3) stands for the eight.
.control
set num_threads = 1
run
let ok           = 1
let vdd_v        = -1
let i_mcml_a     = -1
let i_hbt_a      = -1
let vce_q1_v     = -1e9
let vce_q2_v     = -1e9
let vce_q3_v     = -1e9
let vber_q1_v    = -1e9
let vber_q2_v    = -1e9
let vber_q3_v    = -1e9
meas tran vdd_v    find v(VDD) at=2.9u
meas tran i_mcml_a find i(Vtail) at=2.9u
meas tran i_hbt_a  find i(Vcol)  at=2.9u
if vdd_v <= 0
  echo "bench error: no supply voltage"
  let ok = 0
end
let vce_q1   = v(xdut.a) - v(VSS)
let vce_q2   = v(VBQ) - v(xdut.e2)
let vce_q3   = v(xdut.p) - v(VSS)
let vber_q1  = v(VSS) - v(xdut.a)
let vber_q2  = v(xdut.e2) - v(VBQ)
let vber_q3  = v(VSS) - v(xdut.p)
meas tran vce_q1_v  max vce_q1
meas tran vce_q2_v  max vce_q2
meas tran vce_q3_v  max vce_q3
meas tran vber_q1_v max vber_q1
meas tran vber_q2_v max vber_q2
meas tran vber_q3_v max vber_q3
let lost = 0
if vce_q1_v < -1e8 | vce_q2_v < -1e8 | vce_q3_v < -1e8
  let lost = 1
end
if vber_q1_v < -1e8 | vber_q2_v < -1e8 | vber_q3_v < -1e8
  let lost = 1
end
if lost = 1
  echo "bench error: a device voltage was not measured"
  let ok = 0
end
* each replica's source delivers its tail current: i() reads negative
let i_mcml = -i_mcml_a * 1e6
let i_hbt  = -i_hbt_a * 1e6
let d_mcml = 100 * (i_mcml - i_mcml_design_ua) / i_mcml_design_ua
let d_hbt  = 100 * (i_hbt - i_hbt_design_ua) / i_hbt_design_ua
if i_mcml < 0.5 * i_mcml_design_ua | i_hbt < 0.5 * i_hbt_design_ua
  echo "bench error: a tail current is under half its design value; the bias did not start"
  let ok = 0
end
if ok = 0
  quit 1
end
let vce_max_v = vce_q1_v
if vce_q2_v > vce_max_v
  let vce_max_v = vce_q2_v
end
if vce_q3_v > vce_max_v
  let vce_max_v = vce_q3_v
end
let vbe_reverse_max_v = vber_q1_v
if vber_q2_v > vbe_reverse_max_v
  let vbe_reverse_max_v = vber_q2_v
end
if vber_q3_v > vbe_reverse_max_v
  let vbe_reverse_max_v = vber_q3_v
end
let i_err_pct_max = abs(d_mcml)
if abs(d_hbt) > abs(d_mcml)
  let i_err_pct_max = abs(d_hbt)
end
let v_bn = v(VBN)[length(v(VBN)) - 1]
let v_bq = v(VBQ)[length(v(VBQ)) - 1]
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"
echo "vce_q3_v = $&vce_q3_v"
echo "vbe_reverse_q1_v = $&vber_q1_v"
echo "vbe_reverse_q2_v = $&vber_q2_v"
echo "vbe_reverse_q3_v = $&vber_q3_v"
echo "vbn_v = $&v_bn"
echo "vbq_v = $&v_bq"
echo "i_mcml_ua = $&i_mcml"
echo "i_hbt_ua = $&i_hbt"
echo "vce_max_v = $&vce_max_v"
echo "vbe_reverse_max_v = $&vbe_reverse_max_v"
echo "i_err_pct_max = $&i_err_pct_max"
.endc
.end
