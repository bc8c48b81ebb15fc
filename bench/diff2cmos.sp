* diff2cmos -- diff2cmos_hv bench: delay, DCD, static current, energy
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd    = 3.3
.param cl     = 10f           $ load on Y
.param in_hi  = 1.0           $ input high, share of VDD
.param in_lo  = 0.85          $ input low, share of VDD
.param iload  = 0             $ DC current drawn from Y
.param v_hi   = {in_hi * vdd}
.param v_lo   = {in_lo * vdd}

* ----------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------
* A low to 5 ns, high to 10 ns, then 400 MHz
* r=10n repeats the period from 10 ns to 12.5 ns to the end
Vvdd   VDD  0 {vdd}
Vvss   VSS  0 0
Va     A    0 PWL(0 {v_lo}  5n {v_lo}  5.05n {v_hi}  10n {v_hi}  10.05n {v_lo}
+                11.25n {v_lo}  11.3n {v_hi}  12.5n {v_hi}) r=10n
Va_b   A_b  0 PWL(0 {v_hi}  5n {v_hi}  5.05n {v_lo}  10n {v_lo}  10.05n {v_hi}
+                11.25n {v_hi}  11.3n {v_lo}  12.5n {v_lo}) r=10n

* ----------------------------------------------------------------------
* Cell and load
* ----------------------------------------------------------------------
Xdut   A A_b Y VDD VSS diff2cmos_hv
Cy     Y   0 {cl}
Iy     Y   0 {iload}

* steps of up to 5 ps, as the DyCML bench
.tran 5p 30n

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
let half_v    = vdd_v / 2
let d_in      = v(A) - v(A_b)
let i_vdd     = -i(Vvdd)
let p_vdd     = -v(VDD) * i(Vvdd)

* static current, 10 ps before each hold ends
let istatic_a_y0 = -1e9
let istatic_a_y1 = -1e9
meas tran istatic_a_y0 find i_vdd at=4.99e-9
meas tran istatic_a_y1 find i_vdd at=9.99e-9
if istatic_a_y0 < -1e8 | istatic_a_y1 < -1e8
  echo "bench error: a static supply current was not measured"
  let ok = 0
end

* edges 0 to 2 (A rises, falls, rises): the last full period
let t_in      = vector(3)
let t_out     = vector(3)
let k         = 0
while k < 3
  let t_edge  = 26.25e-9 + 1.25e-9 * k
  let t_next  = t_edge + 1.25e-9
  * a name of its own per edge (suffix k) keeps each printed name to
  * one value
  let t_in_s_$&k    = -1
  let t_out_s_$&k   = -1
  let t_first_s_$&k = -1
  if k = 1
    meas tran t_in_s_$&k  when d_in=0 fall=1 td=$&t_edge
    meas tran t_out_s_$&k when v(Y)=$&half_v fall=1 td=$&t_edge
  else
    meas tran t_in_s_$&k  when d_in=0 rise=1 td=$&t_edge
    meas tran t_out_s_$&k when v(Y)=$&half_v rise=1 td=$&t_edge
  end
  meas tran t_first_s_$&k when v(Y)=$&half_v cross=1 td=$&t_edge
  let t_in[k]  = t_in_s_$&k
  let t_out[k] = t_out_s_$&k
  let t_x_in   = t_in_s_$&k
  let t_x_out  = t_out_s_$&k
  let t_first  = t_first_s_$&k
  * one message an edge, the first that holds
  if t_x_in < 0 | t_x_out < 0 | t_first < 0
    echo "bench error: a crossing of edge $&k (0 to 2: A rises, falls, rises) was not found"
    let ok = 0
  else
    if t_first < t_x_out
      echo "bench error: Y crosses VDD/2 in the wrong sense first at edge $&k (0 to 2: A rises, falls, rises)"
      let ok = 0
    else
      if t_x_out > t_next
        echo "bench error: Y crosses VDD/2 only after the next input edge at edge $&k (0 to 2: A rises, falls, rises)"
        let ok = 0
      end
    end
  end
  let k = k + 1
end

* energy over the period from edge 0 to edge 2
let energy_j  = -1e9
meas tran energy_j integ p_vdd from=26.25e-9 to=28.75e-9
if energy_j < -1e8
  echo "bench error: the energy of the period was not measured"
  let ok = 0
end
if ok = 0
  quit 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let delay_lh_ps    = (t_out[0] - t_in[0]) * 1e12
let delay_hl_ps    = (t_out[1] - t_in[1]) * 1e12
let delay_ps_max   = delay_lh_ps
if delay_hl_ps > delay_ps_max
  let delay_ps_max = delay_hl_ps
end
* high time less low time, Y against the input
let y_skew_s       = (t_out[1] - t_out[0]) - (t_out[2] - t_out[1])
let in_skew_s      = (t_in[1] - t_in[0]) - (t_in[2] - t_in[1])
let dcd_signed_ps  = (y_skew_s - in_skew_s) * 1e12
let dcd_ps         = abs(dcd_signed_ps)
let istatic_ua_y0  = istatic_a_y0 * 1e6
let istatic_ua_y1  = istatic_a_y1 * 1e6
let istatic_ua_max = istatic_ua_y0
if istatic_ua_y1 > istatic_ua_max
  let istatic_ua_max = istatic_ua_y1
end
let energy_fj      = energy_j * 1e15
echo "delay_lh_ps = $&delay_lh_ps"
echo "delay_hl_ps = $&delay_hl_ps"
echo "delay_ps_max = $&delay_ps_max"
echo "dcd_ps = $&dcd_ps"
echo "dcd_signed_ps = $&dcd_signed_ps"
echo "istatic_ua_y0 = $&istatic_ua_y0"
echo "istatic_ua_y1 = $&istatic_ua_y1"
echo "istatic_ua_max = $&istatic_ua_max"
echo "energy_fj = $&energy_fj"
.endc
.end
