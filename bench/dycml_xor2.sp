* dycml_xor2 -- DyCML XOR2 bench: swing, droop, delay and energy per evaluation
* ----------------------------------------------------------------------
* Drives dycml_xor2_hv through the four input pairs (A B) = 00 01 10 11
* after one warm-up evaluation, at 400 MHz. Figures (doc/measurements.md):
*   swing_pct_min   VDD minus the output that must be low, 10 ps before
*                   CLK falls, least over the pairs, in % of VDD
*   swing_pct_max   the same, greatest over the pairs
*   droop_pct_max   VDD minus the output that must be high, same instant,
*                   greatest over the pairs
*   delay_ps_max    CLK rising at 50 % to |Y - Y_b| at half its final
*                   value, greatest over the pairs (each pair is one edge)
*   energy_fj       energy from VDD and CLK over one 2.5 ns period, mean
*                   over the pairs; energy_clk_fj is the clock's share
* A measurement that fails ends the run with exit status 1 and prints no
* figure (ngspice itself exits 0 when a .meas fails).

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd    = 3.3
.param cl     = 10f           $ load on each output
.param in_hi  = 1.0           $ input high, share of VDD
.param in_lo  = 0.85          $ input low, share of VDD
.param iload  = 0             $ DC current drawn from each output
.param t_ns   = 2.5           $ clock period
.param edge   = 50p           $ clock and input edges
.param v_hi   = {in_hi * vdd}
.param v_lo   = {in_lo * vdd}

* ----------------------------------------------------------------------
* Supplies, clock and inputs
* ----------------------------------------------------------------------
* CLK low (precharge) for the first half of each period; inputs move at
* 0.6 ns into precharge. Period 0 is the warm-up (A B = 11).
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0
Vclk   CLK 0 PULSE(0 {vdd} 1.25n {edge} {edge} 1.2n 2.5n)
Va     A   0 PWL(0 {v_hi}  3.1n {v_hi}  3.15n {v_lo}  8.1n {v_lo}  8.15n {v_hi})
Va_b   A_b 0 PWL(0 {v_lo}  3.1n {v_lo}  3.15n {v_hi}  8.1n {v_hi}  8.15n {v_lo})
Vb     B   0 PWL(0 {v_hi}  3.1n {v_hi}  3.15n {v_lo}  5.6n {v_lo}  5.65n {v_hi}
+                8.1n {v_hi}  8.15n {v_lo} 10.6n {v_lo} 10.65n {v_hi})
Vb_b   B_b 0 PWL(0 {v_lo}  3.1n {v_lo}  3.15n {v_hi}  5.6n {v_hi}  5.65n {v_lo}
+                8.1n {v_lo}  8.15n {v_hi} 10.6n {v_hi} 10.65n {v_lo})

* ----------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------
Xdut   A A_b B B_b CLK Y Y_b VDD VSS dycml_xor2_hv
Cy     Y   0 {cl}
Cy_b   Y_b 0 {cl}
Iy     Y   0 {iload}
Iy_b   Y_b 0 {iload}

* Steps of up to 5 ps: swing and delay within 0.1 % of 1 ps steps, the
* clock's energy within 1 %, at 3 s a run on one thread (10 s at 1 ps)
.tran 5p 13.8n

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Pair k (1 to 4) evaluates from 2.5 k + 1.25 ns to 2.5 k + 2.5 ns, and
* its energy is taken from the start of its evaluation to the start of
* the next, which holds the precharge that restores it.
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
let dabs      = abs(v(Y) - v(Y_b))
let p_vdd     = -v(VDD) * i(Vvdd)
* the clock's charge: only what its source delivers, times VDD; -v*i
* would hand back on the falling edge what the rising edge took
let p_clk     = vdd_v * (abs(i(Vclk)) - i(Vclk)) / 2
* expected output per pair: 1 where Y must be low (A = B)
let y_low     = vector(4)
let y_low[0]  = 1
let y_low[1]  = 0
let y_low[2]  = 0
let y_low[3]  = 1
let swing     = vector(4)
let droop     = vector(4)
let delay     = vector(4)
let e_vdd     = vector(4)
let e_clk     = vector(4)
let k         = 0
while k < 4
  let t_clk   = 2.5e-9 * (k + 1) + 1.25e-9
  let t_end   = t_clk + 1.25e-9 - 10e-12
  let t_next  = t_clk + 2.5e-9
  * ngspice prints each measure; a name of its own per pair (suffix k)
  * keeps every printed name to one value
  let y_v_$&k            = -1
  let y_b_v_$&k          = -1
  let diff_v_$&k         = -1
  let t_clk50_s_$&k      = -1
  let t_cross_s_$&k      = -1
  let energy_vdd_j_$&k   = -1e9
  let energy_clk_j_$&k   = -1e9
  meas tran y_v_$&k          find v(Y)   at=$&t_end
  meas tran y_b_v_$&k        find v(Y_b) at=$&t_end
  meas tran diff_v_$&k       find dabs   at=$&t_end
  meas tran t_clk50_s_$&k    when v(CLK)=$&vdd_v/2 rise=1 td=$&t_clk
  let vy      = y_v_$&k
  let vy_b    = y_b_v_$&k
  let d_end   = diff_v_$&k
  let t_half  = t_clk50_s_$&k
  let half    = d_end / 2
  meas tran t_cross_s_$&k    when dabs=$&half rise=1 td=$&t_half
  meas tran energy_vdd_j_$&k integ p_vdd from=$&t_clk to=$&t_next
  meas tran energy_clk_j_$&k integ p_clk from=$&t_clk to=$&t_next
  let t_cross = t_cross_s_$&k
  let eq_vdd  = energy_vdd_j_$&k
  let eq_clk  = energy_clk_j_$&k
  if vy < 0 | vy_b < 0 | d_end < 0 | t_half < 0 | t_cross < 0 | eq_vdd < -1e8 | eq_clk < -1e8
    echo "bench error: a measurement of pair $&k (0 to 3: 00 01 10 11) failed"
    let ok = 0
  end
  * a crossing after this evaluation belongs to a later pair
  if t_cross > t_end
    echo "bench error: pair $&k (0 to 3: 00 01 10 11) crosses half only after its evaluation"
    let ok = 0
  end
  if y_low[k] = 1
    let v_low  = vy
    let v_high = vy_b
  else
    let v_low  = vy_b
    let v_high = vy
  end
  let swing[k] = 100 * (vdd_v - v_low) / vdd_v
  let droop[k] = 100 * (vdd_v - v_high) / vdd_v
  let delay[k] = (t_cross - t_half) * 1e12
  let e_vdd[k] = eq_vdd * 1e15
  let e_clk[k] = eq_clk * 1e15
  let k = k + 1
end
if ok = 0
  quit 1
end
* per pair, then the worst
let k = 0
while k < 4
  let s_k = swing[k]
  let d_k = droop[k]
  let t_k = delay[k]
  let pair = k
  if k = 0
    echo "swing_pct_00 = $&s_k"
    echo "droop_pct_00 = $&d_k"
    echo "delay_ps_00 = $&t_k"
  end
  if k = 1
    echo "swing_pct_01 = $&s_k"
    echo "droop_pct_01 = $&d_k"
    echo "delay_ps_01 = $&t_k"
  end
  if k = 2
    echo "swing_pct_10 = $&s_k"
    echo "droop_pct_10 = $&d_k"
    echo "delay_ps_10 = $&t_k"
  end
  if k = 3
    echo "swing_pct_11 = $&s_k"
    echo "droop_pct_11 = $&d_k"
    echo "delay_ps_11 = $&t_k"
  end
  let k = k + 1
end
let swing_pct_min = vecmin(swing)
let swing_pct_max = vecmax(swing)
let droop_pct_max = vecmax(droop)
let delay_ps_max  = vecmax(delay)
let energy_fj     = mean(e_vdd + e_clk)
let energy_clk_fj = mean(e_clk)
echo "swing_pct_min = $&swing_pct_min"
echo "swing_pct_max = $&swing_pct_max"
echo "droop_pct_max = $&droop_pct_max"
echo "delay_ps_max = $&delay_ps_max"
echo "energy_fj = $&energy_fj"
echo "energy_clk_fj = $&energy_clk_fj"
.endc
.end
