# ----------------------------------------------------------------------
# fulldiff_block.sdc -- routed block constraints, 400 MHz workload
# ----------------------------------------------------------------------
# Workload of the specification: 400 MHz clock, 5 fF to 30 fF on each
# output. The block has no register, so the clock is virtual. Loads are
# in the kit's Liberty unit, pF. No timing is signed off on the block
# until the row cells have Liberty (plan step 4).

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
set period_ns      2.5
create_clock -name vclk -period $period_ns

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set_input_delay    0.0   -clock vclk [get_ports {a b d d_b}]
set_output_delay   0.0   -clock vclk [all_outputs]
set_input_transition 0.1             [get_ports {a b d d_b}]

# loads: 5 fF on the chain's end, rising to 30 fF on the widest branch
set_load           0.005 [get_ports {ya00 yb00}]
set_load           0.010 [get_ports {ya10 ya11 yb10 yb11}]
set_load           0.020 [get_ports {ya20 ya21 ya22 yb20 yb21 yb22}]
set_load           0.030 [get_ports {ya30 ya31 ya32 ya33 yb30 yb31 yb32 yb33 yd}]
