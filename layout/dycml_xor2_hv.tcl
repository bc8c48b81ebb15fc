# ----------------------------------------------------------------------
# dycml_xor2_hv.tcl -- DyCML XOR2 block, two rows, 19 sites
# ----------------------------------------------------------------------
# Rows: VSS at y = 0 and 10.08, VDD at 5.04. Lower row: lower pair,
# foot, C1, discharge and clock inverter on the right; precharge pMOS on
# the left. Upper row: upper quad on the right, latch pMOS on the left.
# Metal1 strips on every source and drain, Metal2 buses across them,
# CLK on the Metal3 track at y = 1.68.

# ----------------------------------------------------------------------
# Sizes (per finger; schematic widths are the totals)
# ----------------------------------------------------------------------
set sites         19
set rows          2
set l_n           0.60       ;# sg13_hv_nmos carrying current
set l_p           0.50       ;# sg13_hv_pmos
set w_pdn         2.00       ;# pull-down, 4 fingers
set w_foot        2.00       ;# foot, 2 fingers
set w_prech       2.00       ;# precharge, 2 fingers
set w_latch       1.50       ;# latch, 2 fingers
set w_c1          1.75       ;# C1, 2 fingers
set l_c1          2.00
set w_small_n     1.00       ;# discharge and inverter nMOS
set w_inv_p       2.00       ;# inverter pMOS

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
set y_n1          0.60       ;# lower row nMOS Activ bottom
set y_p1          2.40       ;# lower row pMOS Activ bottom
set y_p2          5.68       ;# upper row pMOS Activ bottom
set y_n2          7.48       ;# upper row nMOS Activ bottom
set y_bus_tail    0.90       ;# Metal2 buses, lower row
set y_bus_vgnd    1.50
set y_bus_n_low   2.25
set y_bus_yb      7.85       ;# Metal2 buses, upper row; n1 and n2
set y_bus_n_up    8.50       ;# between Y_b and Y to part them
set y_bus_y       9.15
set y_clk         [tpl::track_y 4]
set w_bus         0.24
set w_m1          0.26
set w_m3          0.30

# ----------------------------------------------------------------------
# Columns (device centres)
# ----------------------------------------------------------------------
set x_prech_y     1.50       ;# precharge and latch on Y
set x_prech_yb    3.83       ;# precharge and latch on Y_b
set x_m9          7.71       ;# lower pair, B
set x_m10        12.23       ;# lower pair, B_b
set x_foot       15.77
set x_c1         19.73
set x_dis        23.20       ;# C1 discharge
set x_inv        25.50       ;# clock inverter
set x_m6          7.71       ;# upper quad: A_b on n1
set x_m5         12.23       ;#             A   on n1
set x_m7         16.75       ;#             A   on n2
set x_m8         21.27       ;#             A_b on n2

tpl::begin dycml_xor2_hv $sites 0 $rows
tpl::block_rails

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
set yc_n1   [expr {$y_n1 + $w_pdn / 2.0}]
set yc_c1   [expr {$y_n1 + $w_c1 / 2.0}]
set yc_sn   [expr {$y_n1 + $w_small_n / 2.0}]
set yc_p1   [expr {$y_p1 + $w_prech / 2.0}]
set yc_p2   [expr {$y_p2 + $w_latch / 2.0}]
set yc_n2   [expr {$y_n2 + $w_pdn / 2.0}]

# precharge and latch
tpl::mos sg13_hv_pmos xm1  $x_prech_y  $yc_p1 "w $w_prech l $l_p nf 2"
tpl::mos sg13_hv_pmos xm2  $x_prech_yb $yc_p1 "w $w_prech l $l_p nf 2"
tpl::mos sg13_hv_pmos xm3  $x_prech_y  $yc_p2 "w $w_latch l $l_p nf 2"
tpl::mos sg13_hv_pmos xm4  $x_prech_yb $yc_p2 "w $w_latch l $l_p nf 2"
# upper quad
tpl::mos sg13_hv_nmos xm6  $x_m6  $yc_n2 "w $w_pdn l $l_n nf 4"
tpl::mos sg13_hv_nmos xm5  $x_m5  $yc_n2 "w $w_pdn l $l_n nf 4"
tpl::mos sg13_hv_nmos xm7  $x_m7  $yc_n2 "w $w_pdn l $l_n nf 4"
tpl::mos sg13_hv_nmos xm8  $x_m8  $yc_n2 "w $w_pdn l $l_n nf 4"
# lower pair, foot, C1, discharge
tpl::mos sg13_hv_nmos xm9  $x_m9   $yc_n1 "w $w_pdn l $l_n nf 4"
tpl::mos sg13_hv_nmos xm10 $x_m10  $yc_n1 "w $w_pdn l $l_n nf 4"
tpl::mos sg13_hv_nmos xm11 $x_foot $yc_n1 "w $w_foot l $l_n nf 2"
tpl::mos sg13_hv_nmos xm13 $x_c1   $yc_c1 "w $w_c1 l $l_c1 nf 2"
tpl::mos sg13_hv_nmos xm12 $x_dis  $yc_sn "w $w_small_n l $l_n nf 1"
# clock inverter
tpl::mos sg13_hv_nmos xm14 $x_inv  $yc_sn "w $w_small_n l $l_n nf 1"
tpl::mos sg13_hv_pmos xm15 $x_inv  $yc_p1 "w $w_inv_p l $l_p nf 1"

# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------
# precharge and latch pMOS on the left, inverter pMOS on the right
set nw_left_x1 [expr {$x_prech_yb + 1.03 + $tpl::nw_encl_um}]
tpl::rect nwell 0 [tpl::nwell_y] $nw_left_x1 [expr {$y_p2 + $w_latch + $tpl::nw_encl_um}]
# inverter NWell 0.51 left of its pMOS Activ, 2.14 right of C1's
set nw_right_x0 [expr {$x_inv - 1.10}]
tpl::rect nwell $nw_right_x0 [tpl::nwell_y] $tpl::width [expr {[tpl::row_h] - $tpl::nw_top_ext_um}]

# ----------------------------------------------------------------------
# Column nets
# ----------------------------------------------------------------------
set c_m9   [tpl::columns $x_m9   $l_n 4]
set c_m10  [tpl::columns $x_m10  $l_n 4]
set c_foot [tpl::columns $x_foot $l_n 2]
set c_c1   [tpl::columns $x_c1   $l_c1 2]
set c_dis  [tpl::columns $x_dis  $l_n 1]
set c_inv  [tpl::columns $x_inv  $l_n 1]
set c_invp [tpl::columns $x_inv  $l_p 1]
set c_m6   [tpl::columns $x_m6   $l_n 4]
set c_m5   [tpl::columns $x_m5   $l_n 4]
set c_m7   [tpl::columns $x_m7   $l_n 4]
set c_m8   [tpl::columns $x_m8   $l_n 4]
set c_p1y  [tpl::columns $x_prech_y  $l_p 2]
set c_p1yb [tpl::columns $x_prech_yb $l_p 2]

# sources of precharge and latch pMOS to the VDD rail
set vdd_y [tpl::row_h]
foreach c [list $c_p1y $c_p1yb] {
    foreach x [list [lindex $c 0] [lindex $c 2]] {
        tpl::to_rail $x [expr {$y_p1 + 0.07}] $vdd_y
        tpl::to_rail $x [expr {$y_p2 + $w_latch - 0.07}] $vdd_y
    }
}
# C1 plates, discharge source, inverter sources to the rails
foreach x $c_c1 { tpl::to_rail $x [expr {$y_n1 + $w_c1 - 0.07}] 0 }
tpl::to_rail [lindex $c_dis 1] [expr {$y_n1 + $w_small_n - 0.07}] 0
tpl::to_rail [lindex $c_inv 1] [expr {$y_n1 + $w_small_n - 0.07}] 0
tpl::to_rail [lindex $c_invp 1] [expr {$y_p1 + 0.07}] $vdd_y

# ----------------------------------------------------------------------
# Lower row buses: tail, vgnd, n1, n2
# ----------------------------------------------------------------------
set tail_cols [concat [lmap i {0 2 4} {lindex $c_m9 $i}] [lmap i {0 2 4} {lindex $c_m10 $i}] \
                      [list [lindex $c_foot 1]]]
foreach x $tail_cols { tpl::via via1 $x $y_bus_tail }
tpl::route m2 $w_bus [lindex $tail_cols 0] $y_bus_tail [lindex $tail_cols end] $y_bus_tail

set vgnd_cols [list [lindex $c_foot 0] [lindex $c_foot 2] [lindex $c_dis 0]]
foreach x $vgnd_cols { tpl::via via1 $x $y_bus_vgnd }
tpl::route m2 $w_bus [lindex $vgnd_cols 0] $y_bus_vgnd [lindex $vgnd_cols end] $y_bus_vgnd

set n1_low [list [lindex $c_m9 1] [lindex $c_m9 3]]
set n2_low [list [lindex $c_m10 1] [lindex $c_m10 3]]
foreach x [concat $n1_low $n2_low] { tpl::via via1 $x $y_bus_n_low }
tpl::route m2 $w_bus [lindex $n1_low 0] $y_bus_n_low [lindex $n1_low end] $y_bus_n_low
# n2 runs on to the foot's first column, where it rises to the upper row
set x_n2_rise [lindex $c_foot 0]
set x_n1_rise [lindex $n1_low 0]
tpl::route m2 $w_bus [lindex $n2_low 0] $y_bus_n_low $x_n2_rise $y_bus_n_low

# ----------------------------------------------------------------------
# Upper row buses: n1, n2, Y_b, Y
# ----------------------------------------------------------------------
set n1_up  [concat [lmap i {0 2 4} {lindex $c_m6 $i}] [lmap i {0 2 4} {lindex $c_m5 $i}]]
set n2_up  [concat [lmap i {0 2 4} {lindex $c_m7 $i}] [lmap i {0 2 4} {lindex $c_m8 $i}]]
set yb_up  [concat [lmap i {1 3} {lindex $c_m6 $i}] [lmap i {1 3} {lindex $c_m7 $i}]]
set y_up   [concat [lmap i {1 3} {lindex $c_m5 $i}] [lmap i {1 3} {lindex $c_m8 $i}]]
foreach x [concat $n1_up $n2_up] { tpl::via via1 $x $y_bus_n_up }
foreach x $yb_up { tpl::via via1 $x $y_bus_yb }
foreach x $y_up  { tpl::via via1 $x $y_bus_y }
tpl::route m2 $w_bus [lindex $n1_up 0] $y_bus_n_up [lindex $n1_up end] $y_bus_n_up
tpl::route m2 $w_bus [lindex $n2_up 0] $y_bus_n_up [lindex $n2_up end] $y_bus_n_up
tpl::route m2 $w_bus $x_prech_yb $y_bus_yb [lindex $yb_up end] $y_bus_yb
tpl::route m2 $w_bus $x_prech_y  $y_bus_y  [lindex $y_up end]  $y_bus_y

# n1 and n2 between the rows on Metal3, over the Y_b bus
# pads: across at n1 (a Y_b via1 below), along at n2 (the n1 bus end)
foreach x [list $x_n1_rise $x_n2_rise] pad_up {h v} {
    tpl::via via2 $x $y_bus_n_low h
    tpl::via via2 $x $y_bus_n_up $pad_up
    tpl::route m3 $w_m3 $x $y_bus_n_low $x $y_bus_n_up
}

# ----------------------------------------------------------------------
# Y and Y_b: precharge and latch drains, up to the buses
# ----------------------------------------------------------------------
foreach x [list $x_prech_y $x_prech_yb] y_bus [list $y_bus_y $y_bus_yb] {
    tpl::via via1 $x $yc_p1
    tpl::via via1 $x $yc_p2
    tpl::route m2 $w_bus $x $yc_p1 $x $y_bus
}

# ----------------------------------------------------------------------
# Gates, lower row
# ----------------------------------------------------------------------
set y_bar_n1  [expr {$y_n1 + $w_pdn + 0.25}]
set y_gc_n1   [expr {$y_bar_n1 + 0.15}]
foreach xc [list $x_m9 $x_m10] {
    tpl::gate_bar $xc $l_n 4 [expr {$y_n1 + $w_pdn}] $y_bar_n1 [expr {$y_bar_n1 + 0.30}] \
        [expr {$xc - 1.77}] [expr {$xc + 1.77}]
    tpl::polycontact $xc $y_gc_n1
}
set b_box   [list [expr {$x_m9 - 0.30}]  [expr {$y_gc_n1 - 0.18}] [expr {$x_m9 + 0.30}]  [expr {$y_gc_n1 + 0.18}]]
set bb_box  [list [expr {$x_m10 - 0.30}] [expr {$y_gc_n1 - 0.18}] [expr {$x_m10 + 0.30}] [expr {$y_gc_n1 + 0.18}]]
tpl::rect m1 {*}$b_box
tpl::rect m1 {*}$bb_box

# foot: CLK from the Metal3 track
tpl::gate_bar $x_foot $l_n 2 [expr {$y_n1 + $w_foot}] $y_bar_n1 [expr {$y_bar_n1 + 0.30}] \
    [expr {$x_foot - 0.79}] [expr {$x_foot + 0.79}]
tpl::polycontact $x_foot $y_gc_n1
tpl::via_stack $x_foot $y_gc_n1
tpl::route m3 $w_m3 $x_foot $y_clk $x_foot $y_gc_n1

# C1: gate on vgnd through its one contact
set y_bar_c1  [expr {$y_n1 + $w_c1 + 0.25}]
set y_gc_c1   [expr {$y_bar_c1 + 0.15}]
tpl::gate_bar $x_c1 $l_c1 2 [expr {$y_n1 + $w_c1}] $y_bar_c1 [expr {$y_bar_c1 + 0.30}] \
    [expr {$x_c1 - 2.19}] [expr {$x_c1 + 2.19}]
tpl::polycontact $x_c1 $y_gc_c1
tpl::via via1 $x_c1 $y_gc_c1
tpl::route m2 $w_bus $x_c1 $y_bus_vgnd $x_c1 $y_gc_c1

# discharge: gate on clk_b, contact right of the finger
set y_bar_s   [expr {$y_n1 + $w_small_n + 0.25}]
set y_gc_s    [expr {$y_bar_s + 0.15}]
set x_gc_dis  [expr {$x_dis + 1.10}]
tpl::gate_bar $x_dis $l_n 1 [expr {$y_n1 + $w_small_n}] $y_bar_s [expr {$y_bar_s + 0.30}] \
    [expr {$x_dis - 0.30}] [expr {$x_gc_dis + 0.15}]
tpl::polycontact $x_gc_dis $y_gc_s

# clock inverter: one gate from nMOS to pMOS, contact on the right
set x_gc_inv  [expr {$x_inv + 1.00}]
tpl::rect poly [expr {$x_inv - 0.30}] [expr {$y_n1 + $w_small_n}] [expr {$x_inv + 0.30}] [expr {$y_bar_s + 0.30}]
tpl::rect poly [expr {$x_inv - 0.25}] $y_bar_s [expr {$x_inv + 0.25}] $y_p1
tpl::rect poly [expr {$x_inv - 0.30}] $y_bar_s [expr {$x_gc_inv + 0.15}] [expr {$y_bar_s + 0.30}]
tpl::polycontact $x_gc_inv $y_gc_s
tpl::wire m1 $w_m1 $x_gc_inv $y_gc_s $x_gc_inv $y_clk
tpl::via_stack $x_gc_inv $y_clk
# clk_b: drain column, and over to the discharge gate
set x_clkb [lindex $c_inv 0]
tpl::rect m1 [expr {$x_clkb - 0.13}] [expr {$y_n1 + 0.07}] [expr {$x_clkb + 0.18}] [expr {$y_p1 + $w_inv_p - 0.07}]
tpl::wire m1 $w_m1 $x_gc_dis $y_gc_s $x_clkb $y_gc_s

# precharge pMOS: one CLK bar below both, contact between them
set y_bar_p1  [expr {$y_p1 - 0.45}]
set x_gc_prech [expr {($x_prech_y + $x_prech_yb) / 2.0}]
foreach xc [list $x_prech_y $x_prech_yb] {
    tpl::gate_bar $xc $l_p 2 $y_p1 $y_bar_p1 [expr {$y_bar_p1 + 0.30}] \
        [expr {$xc - 0.69}] [expr {$xc + 0.69}]
}
tpl::rect poly [expr {$x_prech_y - 0.69}] $y_bar_p1 [expr {$x_prech_yb + 0.69}] [expr {$y_bar_p1 + 0.30}]
tpl::rect poly [expr {$x_gc_prech - 0.15}] [expr {$y_clk - 0.15}] [expr {$x_gc_prech + 0.15}] [expr {$y_bar_p1 + 0.30}]
tpl::polycontact $x_gc_prech $y_clk
tpl::via_stack $x_gc_prech $y_clk

# CLK track
tpl::route m3 $w_m3 $x_gc_prech $y_clk $x_gc_inv $y_clk

# ----------------------------------------------------------------------
# Gates, upper row
# ----------------------------------------------------------------------
set y_bar_n2  [expr {$y_n2 - 0.25 - 0.30}]
set y_gc_n2   [expr {$y_bar_n2 + 0.15}]
set y_ab_wire 6.35
# A: one bar over M5 and M7
tpl::gate_bar $x_m5 $l_n 4 $y_n2 $y_bar_n2 [expr {$y_bar_n2 + 0.30}] [expr {$x_m5 - 1.77}] [expr {$x_m7 + 1.77}]
tpl::gate_bar $x_m7 $l_n 4 $y_n2 $y_bar_n2 [expr {$y_bar_n2 + 0.30}] [expr {$x_m7 - 1.77}] [expr {$x_m7 + 1.77}]
set x_gc_a [expr {($x_m5 + $x_m7) / 2.0}]
tpl::polycontact $x_gc_a $y_gc_n2
set a_box [list [expr {$x_gc_a - 0.30}] [expr {$y_gc_n2 - 0.18}] [expr {$x_gc_a + 0.30}] [expr {$y_gc_n2 + 0.18}]]
tpl::rect m1 {*}$a_box
# A_b: bars over M6 and M8, joined on Metal1 below
set x_gc_ab1 [expr {$x_m6 + 0.49}]
set x_gc_ab2 [expr {$x_m8 + 0.53}]
tpl::gate_bar $x_m6 $l_n 4 $y_n2 $y_bar_n2 [expr {$y_bar_n2 + 0.30}] [expr {$x_m6 - 1.77}] [expr {$x_m6 + 1.77}]
tpl::gate_bar $x_m8 $l_n 4 $y_n2 $y_bar_n2 [expr {$y_bar_n2 + 0.30}] [expr {$x_m8 - 1.77}] [expr {$x_m8 + 1.77}]
tpl::polycontact $x_gc_ab1 $y_gc_n2
tpl::polycontact $x_gc_ab2 $y_gc_n2
tpl::wire m1 $w_m1 $x_gc_ab1 $y_gc_n2 $x_gc_ab1 $y_ab_wire
tpl::wire m1 $w_m1 $x_gc_ab2 $y_gc_n2 $x_gc_ab2 $y_ab_wire
tpl::wire m1 $w_m1 [expr {$x_gc_ab1 - 0.13}] $y_ab_wire [expr {$x_gc_ab2 + 0.13}] $y_ab_wire
set ab_box [list 11.00 [expr {$y_ab_wire - 0.13}] 12.00 [expr {$y_ab_wire + 0.13}]]

# latch: bars above, M3 gate on Y_b, M4 gate on Y
set y_bar_p2  [expr {$y_p2 + $w_latch + 0.25}]
set y_gc_p2   [expr {$y_bar_p2 + 0.15}]
set x_gc_m3   [expr {($x_prech_y + $x_prech_yb) / 2.0}]
set x_gc_m4   [expr {$x_prech_yb + 1.17}]
tpl::gate_bar $x_prech_y  $l_p 2 [expr {$y_p2 + $w_latch}] $y_bar_p2 [expr {$y_bar_p2 + 0.30}] \
    [expr {$x_prech_y - 0.69}] [expr {$x_gc_m3 + 0.15}]
tpl::gate_bar $x_prech_yb $l_p 2 [expr {$y_p2 + $w_latch}] $y_bar_p2 [expr {$y_bar_p2 + 0.30}] \
    [expr {$x_prech_yb - 0.69}] [expr {$x_gc_m4 + 0.15}]
tpl::polycontact $x_gc_m3 $y_gc_p2
tpl::polycontact $x_gc_m4 $y_gc_p2
# M3 gate to Y_b
tpl::wire m1 $w_m1 [expr {$x_gc_m3 - 0.13}] $y_gc_p2 $x_prech_yb $y_gc_p2
tpl::via via1 $x_prech_yb $y_gc_p2 h
# M4 gate to Y, over the top
set y_link 8.10
tpl::wire m1 $w_m1 $x_gc_m4 $y_gc_p2 $x_gc_m4 [expr {$y_link + 0.13}]
tpl::wire m1 $w_m1 $x_prech_y $y_link [expr {$x_gc_m4 + 0.13}] $y_link
tpl::via via1 $x_prech_y $y_link h

# ----------------------------------------------------------------------
# VSS rails joined inside the block
# ----------------------------------------------------------------------
set x_strap 0.30
tpl::via via1 $x_strap 0
tpl::via via1 $x_strap [tpl::height]
tpl::route m2 0.30 $x_strap 0 $x_strap [tpl::height]

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
tpl::pin A    metal1 {*}$a_box  input signal
tpl::pin A_b  metal1 {*}$ab_box input signal
tpl::pin B    metal1 {*}$b_box  input signal
tpl::pin B_b  metal1 {*}$bb_box input signal
tpl::pin CLK  metal3 4.00 [expr {$y_clk - 0.15}] 5.00 [expr {$y_clk + 0.15}] input signal
tpl::pin Y    metal2 10.50 [expr {$y_bus_y - 0.12}]  11.00 [expr {$y_bus_y + 0.12}]  output signal
tpl::pin Y_b  metal2 10.50 [expr {$y_bus_yb - 0.12}] 11.00 [expr {$y_bus_yb + 0.12}] output signal
tpl::block_rail_pins
