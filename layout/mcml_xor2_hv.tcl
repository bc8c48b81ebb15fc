# ----------------------------------------------------------------------
# mcml_xor2_hv.tcl -- MCML XOR2 block, two rows, 22 sites
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Sizes (per finger; schematic widths are the totals)
# ----------------------------------------------------------------------
set sites         22
set rows          2
set l_n           0.60       ;# sg13_hv_nmos carrying current
set l_bias        1.00       ;# tail and follower sinks
set l_p           0.50       ;# sg13_hv_pmos
set w_pair        2.50       ;# upper quad and lower pair, 4 fingers
set w_tail        2.00       ;# tail, 12 fingers
set w_sink        2.00       ;# follower sinks, 4 fingers
set w_follow      2.00       ;# followers, 1 finger
set w_load        1.40       ;# pMOS loads, 1 finger

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
set y_n1          0.60       ;# lower row nMOS Activ bottom
set y_p1          3.00       ;# pMOS loads Activ bottom
set y_n2          6.98       ;# upper row nMOS Activ bottom
set y_bus_tail    1.10       ;# Metal2 buses, lower row
set y_bus_n_low   2.60
set y_bus_yb      7.35       ;# Metal2 buses, upper row; n1 and n2
set y_bus_n_up    8.23       ;# between Y_b and Y to part them
set y_bus_y       9.11
set y_bs_comb     5.90       ;# bs Metal1 comb below the sink bars
set y_ab_wire     6.00       ;# A_b link below the gate bars
set y_vbn         [tpl::track_y 4]
set w_bus         0.24
set w_m1          0.26
set w_m3          0.30

# ----------------------------------------------------------------------
# Columns (device centres)
# ----------------------------------------------------------------------
# Loads sit beside the tail, 0.31 of NWell from the nMOS Activ on each
# side: a 2 um tail and its gate bar leave no room for them above it
set x_mid        15.84       ;# cell centre line
set x_m7          2.88       ;# lower pair
set x_m2          6.20       ;# load on Y_b
set x_m9         $x_mid      ;# tail
set x_m10         1.09       ;# followers: source on the sink's outer drain
set x_m12         4.34       ;# sinks
set x_m4          9.66       ;# upper quad: A_b on n1
set x_m3         13.58       ;#             A   on n1

# right half mirrors the left
proc mirror_x {x} { return [expr {2 * $::x_mid - $x}] }
set x_m8  [mirror_x $x_m7]
set x_m1  [mirror_x $x_m2]
set x_m11 [mirror_x $x_m10]
set x_m13 [mirror_x $x_m12]
set x_m5  [mirror_x $x_m3]
set x_m6  [mirror_x $x_m4]

tpl::begin mcml_xor2_hv $sites 0 $rows
tpl::block_rails

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# Shared diffusion columns: M4 and M3 on n1, M5 and M6 on n2, each
# follower's source on its sink's outer drain; one diffusion less on
# n1 and n2, and the upper row fits 22 sites
set yc_pair   [expr {$y_n1 + $w_pair / 2.0}]
set yc_tail   [expr {$y_n1 + $w_tail / 2.0}]
set yc_load   [expr {$y_p1 + $w_load / 2.0}]
set yc_quad   [expr {$y_n2 + $w_pair / 2.0}]
set yc_follow [expr {$y_n2 + $w_follow / 2.0}]
set yc_sink   [expr {$y_n2 + $w_sink / 2.0}]

# loads
tpl::mos sg13_hv_pmos xm1  $x_m1  $yc_load   "w $w_load l $l_p nf 1"
tpl::mos sg13_hv_pmos xm2  $x_m2  $yc_load   "w $w_load l $l_p nf 1"
# upper quad
tpl::mos sg13_hv_nmos xm3  $x_m3  $yc_quad   "w $w_pair l $l_n nf 4"
tpl::mos sg13_hv_nmos xm4  $x_m4  $yc_quad   "w $w_pair l $l_n nf 4"
tpl::mos sg13_hv_nmos xm5  $x_m5  $yc_quad   "w $w_pair l $l_n nf 4"
tpl::mos sg13_hv_nmos xm6  $x_m6  $yc_quad   "w $w_pair l $l_n nf 4"
# lower pair and tail
tpl::mos sg13_hv_nmos xm7  $x_m7  $yc_pair   "w $w_pair l $l_n nf 4"
tpl::mos sg13_hv_nmos xm8  $x_m8  $yc_pair   "w $w_pair l $l_n nf 4"
tpl::mos sg13_hv_nmos xm9  $x_m9  $yc_tail   "w $w_tail l $l_bias nf 12"
# followers and sinks
tpl::mos sg13_hv_nmos xm10 $x_m10 $yc_follow "w $w_follow l $l_n nf 1"
tpl::mos sg13_hv_nmos xm11 $x_m11 $yc_follow "w $w_follow l $l_n nf 1"
tpl::mos sg13_hv_nmos xm12 $x_m12 $yc_sink   "w $w_sink l $l_bias nf 4"
tpl::mos sg13_hv_nmos xm13 $x_m13 $yc_sink   "w $w_sink l $l_bias nf 4"

# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------
# one NWell over each load, up into the VDD rail's strip
foreach xc [list $x_m2 $x_m1] {
    tpl::rect nwell [expr {$xc - 0.59 - $tpl::nw_encl_um}] [expr {$y_p1 - $tpl::nw_encl_um}] \
        [expr {$xc + 0.59 + $tpl::nw_encl_um}] [expr {[tpl::row_h] - $tpl::nw_top_ext_um}]
}

# ----------------------------------------------------------------------
# Column nets
# ----------------------------------------------------------------------
set c_m7   [tpl::columns $x_m7  $l_n 4]
set c_m8   [tpl::columns $x_m8  $l_n 4]
set c_m9   [tpl::columns $x_m9  $l_bias 12]
set c_m12  [tpl::columns $x_m12 $l_bias 4]
set c_m13  [tpl::columns $x_m13 $l_bias 4]
set c_m10  [tpl::columns $x_m10 $l_n 1]
set c_m11  [tpl::columns $x_m11 $l_n 1]
set c_m1   [tpl::columns $x_m1  $l_p 1]
set c_m2   [tpl::columns $x_m2  $l_p 1]
set c_m3   [tpl::columns $x_m3  $l_n 4]
set c_m4   [tpl::columns $x_m4  $l_n 4]
set c_m5   [tpl::columns $x_m5  $l_n 4]
set c_m6   [tpl::columns $x_m6  $l_n 4]

# tail's sources to the lower VSS rail
foreach x [lmap i {0 2 4 6 8 10 12} {lindex $c_m9 $i}] {
    tpl::to_rail $x [expr {$y_n1 + $w_tail - 0.07}] 0
}
# sinks' sources to the upper VSS rail
foreach x [concat [lmap i {1 3} {lindex $c_m12 $i}] [lmap i {1 3} {lindex $c_m13 $i}]] {
    tpl::to_rail $x [expr {$y_n2 + $w_sink - 0.07}] [tpl::height]
}
# loads' sources to the VDD rail
set vdd_y [tpl::row_h]
foreach x [list [lindex $c_m2 0] [lindex $c_m1 1]] {
    tpl::to_rail $x [expr {$y_p1 + $w_load - 0.07}] $vdd_y
}
# followers' drains to the VDD rail
foreach x [list [lindex $c_m10 0] [lindex $c_m11 1]] {
    tpl::to_rail $x [expr {$y_n2 + 0.07}] $vdd_y
}

# ----------------------------------------------------------------------
# Lower row buses: tail, n1, n2
# ----------------------------------------------------------------------
set tail_cols [concat [lmap i {0 2 4} {lindex $c_m7 $i}] [lmap i {1 3 5 7 9 11} {lindex $c_m9 $i}] \
                      [lmap i {0 2 4} {lindex $c_m8 $i}]]
foreach x $tail_cols { tpl::via via1 $x $y_bus_tail }
tpl::route m2 $w_bus [lindex $tail_cols 0] $y_bus_tail [lindex $tail_cols end] $y_bus_tail

set n1_low [lmap i {1 3} {lindex $c_m7 $i}]
set n2_low [lmap i {1 3} {lindex $c_m8 $i}]
foreach x [concat $n1_low $n2_low] { tpl::via via1 $x $y_bus_n_low }
tpl::route m2 $w_bus [lindex $n1_low 0] $y_bus_n_low [lindex $n1_low end] $y_bus_n_low
tpl::route m2 $w_bus [lindex $n2_low 0] $y_bus_n_low [lindex $n2_low end] $y_bus_n_low

# ----------------------------------------------------------------------
# Upper row buses: Y_b, n1, n2, Y
# ----------------------------------------------------------------------
set n1_up  [concat [lmap i {0 2 4} {lindex $c_m4 $i}] [lmap i {2 4} {lindex $c_m3 $i}]]
set n2_up  [concat [lmap i {0 2 4} {lindex $c_m5 $i}] [lmap i {2 4} {lindex $c_m6 $i}]]
set yb_up  [concat [lmap i {1 3} {lindex $c_m4 $i}] [lmap i {1 3} {lindex $c_m5 $i}]]
set y_up   [concat [lmap i {1 3} {lindex $c_m3 $i}] [lmap i {1 3} {lindex $c_m6 $i}]]
foreach x [concat $n1_up $n2_up] { tpl::via via1 $x $y_bus_n_up }
foreach x $yb_up { tpl::via via1 $x $y_bus_yb }
foreach x $y_up  { tpl::via via1 $x $y_bus_y }

# n1 and n2 between the rows on Metal3, over the bs comb
set x_n1_rise [lindex $n1_low end]
set x_n2_rise [lindex $n2_low 0]
foreach x [list $x_n1_rise $x_n2_rise] {
    tpl::via_stack $x $y_bus_n_low
    tpl::via via2 $x $y_bus_n_up h
    tpl::route m3 $w_m3 $x $y_bus_n_low $x $y_bus_n_up
}
tpl::route m2 $w_bus $x_n1_rise $y_bus_n_up [lindex $n1_up end] $y_bus_n_up
tpl::route m2 $w_bus [lindex $n2_up 0] $y_bus_n_up $x_n2_rise $y_bus_n_up

# ----------------------------------------------------------------------
# Y and Y_b: load drains up to the buses
# ----------------------------------------------------------------------
# Y_b on Metal2 to the lowest bus; Y on Metal3 over n2
set x_yb_rise [lindex $c_m2 1]
set x_y_rise  [lindex $c_m1 0]
tpl::via via1 $x_yb_rise $yc_load
tpl::route m2 $w_bus $x_yb_rise $yc_load $x_yb_rise $y_bus_yb
tpl::route m2 $w_bus $x_yb_rise $y_bus_yb [lindex $yb_up end] $y_bus_yb
tpl::via_stack $x_y_rise $yc_load
tpl::via via2 $x_y_rise $y_bus_y h
tpl::route m3 $w_m3 $x_y_rise $yc_load $x_y_rise $y_bus_y
tpl::route m2 $w_bus [lindex $y_up 0] $y_bus_y $x_y_rise $y_bus_y

# ----------------------------------------------------------------------
# Load gates on VSS
# ----------------------------------------------------------------------
# bars below the loads, each contact straight down to the VSS rail
set y_bar_load [expr {$y_p1 - 0.25 - 0.30}]
set y_gc_load  [expr {$y_bar_load + 0.15}]
foreach xc [list $x_m2 $x_m1] {
    tpl::gate_bar $xc $l_p 1 $y_p1 $y_bar_load [expr {$y_bar_load + 0.30}] \
        [expr {$xc - 0.25}] [expr {$xc + 0.25}]
    tpl::polycontact $xc $y_gc_load
    tpl::wire m1 $w_m1 $xc $y_gc_load $xc 0
}

# ----------------------------------------------------------------------
# bs and bs_b: follower source, sink drains, lower pair gate
# ----------------------------------------------------------------------
set y_bar_pair [expr {$y_n1 + $w_pair + 0.25}]
set y_gc_pair  [expr {$y_bar_pair + 0.15}]
foreach xp [list $x_m7 $x_m8] c_sink [list $c_m12 $c_m13] {
    tpl::gate_bar $xp $l_n 4 [expr {$y_n1 + $w_pair}] $y_bar_pair [expr {$y_bar_pair + 0.30}] \
        [expr {$xp - 1.77}] [expr {$xp + 1.77}]
    # Metal1 comb under the sink: its three drain columns
    set bs_cols [lmap i {0 2 4} {lindex $c_sink $i}]
    foreach x $bs_cols {
        tpl::wire m1 $w_m1 $x [expr {$y_n2 + 0.07}] $x $y_bs_comb
    }
    tpl::route m1 $w_m1 [lindex $bs_cols 0] $y_bs_comb [lindex $bs_cols end] $y_bs_comb
    # down to the lower pair's gate on Metal2
    tpl::polycontact $xp $y_gc_pair
    tpl::via via1 $xp $y_gc_pair
    tpl::via via1 $xp $y_bs_comb
    tpl::route m2 $w_bus $xp $y_gc_pair $xp $y_bs_comb
}

# ----------------------------------------------------------------------
# VBN: tail and sink gates, Metal3 track
# ----------------------------------------------------------------------
set y_bar_tail [expr {$y_n1 + $w_tail + 0.25}]
set y_gc_tail  [expr {$y_bar_tail + 0.15}]
set y_bar_quad [expr {$y_n2 - 0.25 - 0.30}]
set y_gc_quad  [expr {$y_bar_quad + 0.15}]
tpl::gate_bar $x_m9 $l_bias 12 [expr {$y_n1 + $w_tail}] $y_bar_tail [expr {$y_bar_tail + 0.30}] \
    [expr {$x_m9 - 8.09}] [expr {$x_m9 + 8.09}]
foreach xc [list $x_m12 $x_m13] {
    tpl::gate_bar $xc $l_bias 4 $y_n2 $y_bar_quad [expr {$y_bar_quad + 0.30}] \
        [expr {$xc - 2.57}] [expr {$xc + 2.57}]
}
# tail: contacts on the outer fingers; sinks: on a source column,
# clear of the bs comb
set f_m9 [tpl::fingers $x_m9 $l_bias 12]
set vbn_tail [list [expr {([lindex $f_m9 0 0] + [lindex $f_m9 0 1]) / 2.0}] \
                   [expr {([lindex $f_m9 end 0] + [lindex $f_m9 end 1]) / 2.0}]]
set vbn_sink [list [lindex $c_m12 3] [lindex $c_m13 1]]
foreach x $vbn_tail {
    tpl::polycontact $x $y_gc_tail
    tpl::via_stack $x $y_gc_tail
    tpl::route m3 $w_m3 $x $y_vbn $x $y_gc_tail
}
foreach x $vbn_sink {
    tpl::polycontact $x $y_gc_quad
    tpl::via_stack $x $y_gc_quad
    tpl::route m3 $w_m3 $x $y_vbn $x $y_gc_quad
}
tpl::route m3 $w_m3 [lindex $vbn_sink 0] $y_vbn [lindex $vbn_sink end] $y_vbn

# ----------------------------------------------------------------------
# Follower gates: B and B_b
# ----------------------------------------------------------------------
foreach xc [list $x_m10 $x_m11] {
    tpl::gate_bar $xc $l_n 1 $y_n2 $y_bar_quad [expr {$y_bar_quad + 0.30}] \
        [expr {$xc - 0.30}] [expr {$xc + 0.30}]
    tpl::polycontact $xc $y_gc_quad
}
set b_box  [list [expr {$x_m10 - 0.16}] [expr {$y_gc_quad - 0.18}] [expr {$x_m10 + 0.16}] [expr {$y_gc_quad + 0.18}]]
set bb_box [list [expr {$x_m11 - 0.16}] [expr {$y_gc_quad - 0.18}] [expr {$x_m11 + 0.16}] [expr {$y_gc_quad + 0.18}]]
tpl::rect m1 {*}$b_box
tpl::rect m1 {*}$bb_box

# ----------------------------------------------------------------------
# Upper quad gates: A and A_b
# ----------------------------------------------------------------------
# A: one bar over M3 and M5, contact on the centre line
tpl::gate_bar $x_m3 $l_n 4 $y_n2 $y_bar_quad [expr {$y_bar_quad + 0.30}] [expr {$x_m3 - 1.77}] [expr {$x_m5 + 1.77}]
tpl::gate_bar $x_m5 $l_n 4 $y_n2 $y_bar_quad [expr {$y_bar_quad + 0.30}] [expr {$x_m5 - 1.77}] [expr {$x_m5 + 1.77}]
tpl::polycontact $x_mid $y_gc_quad
set a_box [list [expr {$x_mid - 0.30}] [expr {$y_gc_quad - 0.18}] [expr {$x_mid + 0.30}] [expr {$y_gc_quad + 0.18}]]
tpl::rect m1 {*}$a_box
# A_b: bars over M4 and M6, joined on Metal1 below
set f_m4 [tpl::fingers $x_m4 $l_n 4]
set x_gc_ab1 [expr {([lindex $f_m4 1 0] + [lindex $f_m4 1 1]) / 2.0}]
set x_gc_ab2 [mirror_x $x_gc_ab1]
foreach xc [list $x_m4 $x_m6] {
    tpl::gate_bar $xc $l_n 4 $y_n2 $y_bar_quad [expr {$y_bar_quad + 0.30}] [expr {$xc - 1.77}] [expr {$xc + 1.77}]
}
foreach x [list $x_gc_ab1 $x_gc_ab2] {
    tpl::polycontact $x $y_gc_quad
    tpl::route m1 $w_m1 $x $y_ab_wire $x $y_gc_quad
}
tpl::route m1 $w_m1 $x_gc_ab1 $y_ab_wire $x_gc_ab2 $y_ab_wire
set ab_box [list 11.34 [expr {$y_ab_wire - 0.13}] 12.34 [expr {$y_ab_wire + 0.13}]]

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
tpl::pin VBN  metal3 11.34 [expr {$y_vbn - 0.15}] 12.34 [expr {$y_vbn + 0.15}] input signal
tpl::pin Y    metal2 19.88 [expr {$y_bus_y - 0.12}]  20.38 [expr {$y_bus_y + 0.12}]  output signal
tpl::pin Y_b  metal2 11.28 [expr {$y_bus_yb - 0.12}] 11.78 [expr {$y_bus_yb + 0.12}] output signal
tpl::block_rail_pins
