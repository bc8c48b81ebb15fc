* cml_xor2_hbt -- HBT CML XOR2 bench: swing, delay, energy, breakdown
* ----------------------------------------------------------------------
* Drives cml_xor2_hbt, biased by bias_hbt, through the input pairs
* (A B) = 01 11 10 00 10 11 01 00 after a settled warm-up at 00: one
* input moves at each step, and the eight steps hold every edge of A and
* of B once with Y rising and once with Y falling. Each step is held for
* 2.5 ns. Figures (doc/measurements.md):
*   swing_pct_min   VDD minus the output that must be low, 10 ps before
*                   the step ends (settled), least over the steps; per
*                   pair (swing_pct_01 ...) the least of its two steps
*   swing_pct_max   the same, greatest over the steps
*   droop_pct_max   VDD minus the output that must be high, same instant,
*                   greatest over the steps; per pair the greater of two
*   delay_ps_max    crossing of the input pair that moved to the crossing
*                   of Y - Y_b, greatest over the steps; per edge
*                   (delay_ps_a_rise_y_fall ...), and delay_lh_ps_max (Y
*                   rising) and delay_hl_ps_max (Y falling) apart
*   energy_fj       energy from both supplies over each 2.5 ns step, mean
*                   over the steps; energy_bias_fj is bias_hbt's share
*   vce_max_v       largest collector-emitter voltage of every npn13G2
*                   over the whole transient; per device vce_max_v_q1 ...
*   vbe_reverse_max_v   largest emitter-base voltage (reverse VBE), the
*                   same way; per device vbe_reverse_max_v_q1 ...
*   vbc_forward_max_v   largest base-collector voltage (forward VBC), the
*                   same way; per device vbc_forward_max_v_q1 ...
*   iin_max_ua      largest current into or out of any input pin, 10 ps
*                   before each step ends; per pin iin_max_ua_a ...
* A measurement that fails, or an output crossing in the wrong sense or
* outside its step, ends the run with exit status 1 and prints no figure
* (ngspice itself exits 0 when a .meas fails).

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd    = 3.3
.param cl     = 10f           $ load on each output
.param in_hi  = 1.0           $ input high, share of VDD
.param in_lo  = 0.85          $ input low, share of VDD
.param iload  = 0             $ DC current drawn from each output
.param t_ns   = 2.5           $ time each step is held
.param edge   = 50p           $ input edges
.param v_hi   = {in_hi * vdd}
.param v_lo   = {in_lo * vdd}

* ----------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------
* Step k (1 to 8) runs from 2.5 k ns to 2.5 (k + 1) ns; its input edge
* starts at 2.5 k ns. A: 0 0 1 1 0 1 1 0 0, B: 0 1 1 0 0 0 1 1 0.
Vvdd   VDD  0 {vdd}
Vvddb  VDDB 0 {vdd}
Vvss   VSS  0 0
Va     A    0 PWL(0 {v_lo}  5n {v_lo}  5.05n {v_hi}  10n {v_hi}  10.05n {v_lo}
+                12.5n {v_lo}  12.55n {v_hi}  17.5n {v_hi}  17.55n {v_lo})
Va_b   A_b  0 PWL(0 {v_hi}  5n {v_hi}  5.05n {v_lo}  10n {v_lo}  10.05n {v_hi}
+                12.5n {v_hi}  12.55n {v_lo}  17.5n {v_lo}  17.55n {v_hi})
Vb     B    0 PWL(0 {v_lo}  2.5n {v_lo}  2.55n {v_hi}  7.5n {v_hi}  7.55n {v_lo}
+                15n {v_lo}  15.05n {v_hi}  20n {v_hi}  20.05n {v_lo})
Vb_b   B_b  0 PWL(0 {v_hi}  2.5n {v_hi}  2.55n {v_lo}  7.5n {v_lo}  7.55n {v_hi}
+                15n {v_hi}  15.05n {v_lo}  20n {v_lo}  20.05n {v_hi})

* ----------------------------------------------------------------------
* Bias, cell and loads
* ----------------------------------------------------------------------
Xbias  VBN VBQ VDDB VSS bias_hbt
Xdut   A A_b B B_b VBQ Y Y_b VDD VSS cml_xor2_hbt
Cy     Y   0 {cl}
Cy_b   Y_b 0 {cl}
Iy     Y   0 {iload}
Iy_b   Y_b 0 {iload}

* steps of up to 5 ps, as the DyCML bench
.tran 5p 22.5n
* KLU: ngspice's default sparse solver spends most of an extracted run
* factoring its 1,012 equations (80 s a run, too slow for CI on two
* cores); KLU gives the same figures in 15 s. Hazard: the kit warns that
* KLU does not solve every circuit, and here it failed the operating
* point of one run of the tail study; a run that fails is voided by
* signoff, never passed (doc/measurements.md, section 3.1)
.option klu

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
.control
set num_threads = 1
run
let ok        = 1
let vdd_v     = -1
meas tran vdd_v find v(VDD) at=1n
if vdd_v <= 0
  echo "bench error: no supply voltage"
  let ok = 0
end
let d_a       = v(A) - v(A_b)
let d_b       = v(B) - v(B_b)
let d_y       = v(Y) - v(Y_b)
let p_cell    = -v(VDD) * i(Vvdd)
let p_bias    = -v(VDDB) * i(Vvddb)
* per step (0 to 7: 01 11 10 00 10 11 01 00): the input that moved (1:
* A, 0: B) and whether it rose; whether Y rises, and so must be high
let by_a      = vector(8)
let in_rise   = vector(8)
let y_rise    = vector(8)
let by_a[0]   = 0
let by_a[1]   = 1
let by_a[2]   = 0
let by_a[3]   = 1
let by_a[4]   = 1
let by_a[5]   = 0
let by_a[6]   = 1
let by_a[7]   = 0
let in_rise[0] = 1
let in_rise[1] = 1
let in_rise[2] = 0
let in_rise[3] = 0
let in_rise[4] = 1
let in_rise[5] = 1
let in_rise[6] = 0
let in_rise[7] = 0
let y_rise[0] = 1
let y_rise[1] = 0
let y_rise[2] = 1
let y_rise[3] = 0
let y_rise[4] = 1
let y_rise[5] = 0
let y_rise[6] = 1
let y_rise[7] = 0
let swing     = vector(8)
let droop     = vector(8)
let delay     = vector(8)
let e_cell    = vector(8)
let e_bias    = vector(8)
let iin_a     = vector(8)
let iin_a_b   = vector(8)
let iin_b     = vector(8)
let iin_b_b   = vector(8)
let k         = 0
while k < 8
  let t_in    = 2.5e-9 * (k + 1)
  let t_end   = t_in + 2.5e-9 - 10e-12
  let t_next  = t_in + 2.5e-9
  * a name of its own per step (suffix k) keeps each printed name to
  * one value
  let y_v_$&k           = -1
  let y_b_v_$&k         = -1
  let t_in_s_$&k        = -1
  let t_out_s_$&k       = -1
  let energy_cell_j_$&k = -1e9
  let energy_bias_j_$&k = -1e9
  meas tran y_v_$&k   find v(Y)   at=$&t_end
  meas tran y_b_v_$&k find v(Y_b) at=$&t_end
  if by_a[k] = 1
    if in_rise[k] = 1
      meas tran t_in_s_$&k when d_a=0 rise=1 td=$&t_in
    else
      meas tran t_in_s_$&k when d_a=0 fall=1 td=$&t_in
    end
  else
    if in_rise[k] = 1
      meas tran t_in_s_$&k when d_b=0 rise=1 td=$&t_in
    else
      meas tran t_in_s_$&k when d_b=0 fall=1 td=$&t_in
    end
  end
  if y_rise[k] = 1
    meas tran t_out_s_$&k when d_y=0 rise=1 td=$&t_in
  else
    meas tran t_out_s_$&k when d_y=0 fall=1 td=$&t_in
  end
  meas tran energy_cell_j_$&k integ p_cell from=$&t_in to=$&t_next
  meas tran energy_bias_j_$&k integ p_bias from=$&t_in to=$&t_next
  let i_a_pin_$&k   = -1e9
  let i_a_b_pin_$&k = -1e9
  let i_b_pin_$&k   = -1e9
  let i_b_b_pin_$&k = -1e9
  meas tran i_a_pin_$&k   find i(Va)   at=$&t_end
  meas tran i_a_b_pin_$&k find i(Va_b) at=$&t_end
  meas tran i_b_pin_$&k   find i(Vb)   at=$&t_end
  meas tran i_b_b_pin_$&k find i(Vb_b) at=$&t_end
  let vy      = y_v_$&k
  let vy_b    = y_b_v_$&k
  let t_x_in  = t_in_s_$&k
  let t_x_out = t_out_s_$&k
  let eq_cell = energy_cell_j_$&k
  let eq_bias = energy_bias_j_$&k
  let i_a     = i_a_pin_$&k
  let i_a_b   = i_a_b_pin_$&k
  let i_b     = i_b_pin_$&k
  let i_b_b   = i_b_b_pin_$&k
  * two tests, one message
  let step_ok = 1
  if vy < 0 | vy_b < 0 | t_x_in < 0 | t_x_out < 0 | eq_cell < -1e8 | eq_bias < -1e8
    let step_ok = 0
  end
  if i_a < -1e8 | i_a_b < -1e8 | i_b < -1e8 | i_b_b < -1e8
    let step_ok = 0
  end
  if step_ok = 0
    echo "bench error: a measurement of step $&k (0 to 7: 01 11 10 00 10 11 01 00) failed"
    let ok = 0
  end
  * a crossing after this step belongs to a later edge: wrong sense
  if t_x_out > t_end
    echo "bench error: step $&k (0 to 7: 01 11 10 00 10 11 01 00) crosses only after its step"
    let ok = 0
  end
  if y_rise[k] = 1
    let v_low  = vy_b
    let v_high = vy
  else
    let v_low  = vy
    let v_high = vy_b
  end
  let swing[k]  = 100 * (vdd_v - v_low) / vdd_v
  let droop[k]  = 100 * (vdd_v - v_high) / vdd_v
  let delay[k]  = (t_x_out - t_x_in) * 1e12
  let e_cell[k] = eq_cell * 1e15
  let e_bias[k] = eq_bias * 1e15
  let iin_a[k]   = abs(i_a) * 1e6
  let iin_a_b[k] = abs(i_a_b) * 1e6
  let iin_b[k]   = abs(i_b) * 1e6
  let iin_b_b[k] = abs(i_b_b) * 1e6
  let k = k + 1
end
* npn13G2 terminals (C B E), nets of the schematic:
*   Q1 Y A eu1      Q2 Y_b A_b eu1   Q3 Y_b A eu2    Q4 Y A_b eu2
*   Q5 eu1 bs el    Q6 eu2 bs_b el   Q7 el VBQ et
*   Q8 fc B bs      Q9 fc B_b bs_b
let vce_q1  = v(Y) - v(xdut.eu1)
let vce_q2  = v(Y_b) - v(xdut.eu1)
let vce_q3  = v(Y_b) - v(xdut.eu2)
let vce_q4  = v(Y) - v(xdut.eu2)
let vce_q5  = v(xdut.eu1) - v(xdut.el)
let vce_q6  = v(xdut.eu2) - v(xdut.el)
let vce_q7  = v(xdut.el) - v(xdut.et)
let vce_q8  = v(xdut.fc) - v(xdut.bs)
let vce_q9  = v(xdut.fc) - v(xdut.bs_b)
let vber_q1 = v(xdut.eu1) - v(A)
let vber_q2 = v(xdut.eu1) - v(A_b)
let vber_q3 = v(xdut.eu2) - v(A)
let vber_q4 = v(xdut.eu2) - v(A_b)
let vber_q5 = v(xdut.el) - v(xdut.bs)
let vber_q6 = v(xdut.el) - v(xdut.bs_b)
let vber_q7 = v(xdut.et) - v(VBQ)
let vber_q8 = v(xdut.bs) - v(B)
let vber_q9 = v(xdut.bs_b) - v(B_b)
let vbcf_q1 = v(A) - v(Y)
let vbcf_q2 = v(A_b) - v(Y_b)
let vbcf_q3 = v(A) - v(Y_b)
let vbcf_q4 = v(A_b) - v(Y)
let vbcf_q5 = v(xdut.bs) - v(xdut.eu1)
let vbcf_q6 = v(xdut.bs_b) - v(xdut.eu2)
let vbcf_q7 = v(VBQ) - v(xdut.el)
let vbcf_q8 = v(B) - v(xdut.fc)
let vbcf_q9 = v(B_b) - v(xdut.fc)
let vce    = vector(9)
let vber   = vector(9)
let vbcf   = vector(9)
let k = 0
while k < 9
  let n = k + 1
  let vce_v_q$&n  = -1e9
  let vber_v_q$&n = -1e9
  let vbcf_v_q$&n = -1e9
  meas tran vce_v_q$&n  max vce_q$&n
  meas tran vber_v_q$&n max vber_q$&n
  meas tran vbcf_v_q$&n max vbcf_q$&n
  let vce[k]  = vce_v_q$&n
  let vber[k] = vber_v_q$&n
  let vbcf[k] = vbcf_v_q$&n
  if vce[k] < -1e8 | vber[k] < -1e8 | vbcf[k] < -1e8
    echo "bench error: a voltage of Q$&n was not measured"
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  quit 1
end
* per pair: the worse of its two steps
let s_01 = swing[0]
if swing[6] < s_01
  let s_01 = swing[6]
end
let s_11 = swing[1]
if swing[5] < s_11
  let s_11 = swing[5]
end
let s_10 = swing[2]
if swing[4] < s_10
  let s_10 = swing[4]
end
let s_00 = swing[3]
if swing[7] < s_00
  let s_00 = swing[7]
end
let r_01 = droop[0]
if droop[6] > r_01
  let r_01 = droop[6]
end
let r_11 = droop[1]
if droop[5] > r_11
  let r_11 = droop[5]
end
let r_10 = droop[2]
if droop[4] > r_10
  let r_10 = droop[4]
end
let r_00 = droop[3]
if droop[7] > r_00
  let r_00 = droop[7]
end
echo "swing_pct_01 = $&s_01"
echo "swing_pct_11 = $&s_11"
echo "swing_pct_10 = $&s_10"
echo "swing_pct_00 = $&s_00"
echo "droop_pct_01 = $&r_01"
echo "droop_pct_11 = $&r_11"
echo "droop_pct_10 = $&r_10"
echo "droop_pct_00 = $&r_00"
* per edge, by the input that moved and the sense of Y
let t_b_rise_y_rise = delay[0]
let t_a_rise_y_fall = delay[1]
let t_b_fall_y_rise = delay[2]
let t_a_fall_y_fall = delay[3]
let t_a_rise_y_rise = delay[4]
let t_b_rise_y_fall = delay[5]
let t_a_fall_y_rise = delay[6]
let t_b_fall_y_fall = delay[7]
echo "delay_ps_b_rise_y_rise = $&t_b_rise_y_rise"
echo "delay_ps_a_rise_y_fall = $&t_a_rise_y_fall"
echo "delay_ps_b_fall_y_rise = $&t_b_fall_y_rise"
echo "delay_ps_a_fall_y_fall = $&t_a_fall_y_fall"
echo "delay_ps_a_rise_y_rise = $&t_a_rise_y_rise"
echo "delay_ps_b_rise_y_fall = $&t_b_rise_y_fall"
echo "delay_ps_a_fall_y_rise = $&t_a_fall_y_rise"
echo "delay_ps_b_fall_y_fall = $&t_b_fall_y_fall"
let delay_lh_ps_max = -1
let delay_hl_ps_max = -1
let k = 0
while k < 8
  let t_k = delay[k]
  if y_rise[k] = 1
    if t_k > delay_lh_ps_max
      let delay_lh_ps_max = t_k
    end
  else
    if t_k > delay_hl_ps_max
      let delay_hl_ps_max = t_k
    end
  end
  let k = k + 1
end
let swing_pct_min   = vecmin(swing)
let swing_pct_max   = vecmax(swing)
let droop_pct_max   = vecmax(droop)
let delay_ps_max    = vecmax(delay)
let energy_fj       = mean(e_cell + e_bias)
let energy_bias_fj  = mean(e_bias)
echo "swing_pct_min = $&swing_pct_min"
echo "swing_pct_max = $&swing_pct_max"
echo "droop_pct_max = $&droop_pct_max"
echo "delay_ps_max = $&delay_ps_max"
echo "delay_lh_ps_max = $&delay_lh_ps_max"
echo "delay_hl_ps_max = $&delay_hl_ps_max"
echo "energy_fj = $&energy_fj"
echo "energy_bias_fj = $&energy_bias_fj"
let k = 0
while k < 9
  let n = k + 1
  let v_k = vce[k]
  echo "vce_max_v_q$&n = $&v_k"
  let v_k = vber[k]
  echo "vbe_reverse_max_v_q$&n = $&v_k"
  let v_k = vbcf[k]
  echo "vbc_forward_max_v_q$&n = $&v_k"
  let k = k + 1
end
let vce_max_v         = vecmax(vce)
let vbe_reverse_max_v = vecmax(vber)
let vbc_forward_max_v = vecmax(vbcf)
let iin_max_ua_a      = vecmax(iin_a)
let iin_max_ua_a_b    = vecmax(iin_a_b)
let iin_max_ua_b      = vecmax(iin_b)
let iin_max_ua_b_b    = vecmax(iin_b_b)
let iin_max_ua        = vecmax(iin_a)
if iin_max_ua_a_b > iin_max_ua
  let iin_max_ua = iin_max_ua_a_b
end
if iin_max_ua_b > iin_max_ua
  let iin_max_ua = iin_max_ua_b
end
if iin_max_ua_b_b > iin_max_ua
  let iin_max_ua = iin_max_ua_b_b
end
echo "vce_max_v = $&vce_max_v"
echo "vbe_reverse_max_v = $&vbe_reverse_max_v"
echo "vbc_forward_max_v = $&vbc_forward_max_v"
echo "iin_max_ua_a = $&iin_max_ua_a"
echo "iin_max_ua_a_b = $&iin_max_ua_a_b"
echo "iin_max_ua_b = $&iin_max_ua_b"
echo "iin_max_ua_b_b = $&iin_max_ua_b_b"
echo "iin_max_ua = $&iin_max_ua"
.endc
.end
