# ----------------------------------------------------------------------
# diff2cmos_hv.tcl -- current-mode to CMOS converter, 15 sites
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Sizes (per finger; schematic widths are the totals)
# ----------------------------------------------------------------------
set sites               15
set l_n               0.60   ;# sg13_hv_nmos carrying current
set l_tail            0.62   ;# M5, tail
set l_p               0.50   ;# sg13_hv_pmos
set w_pair            1.00   ;# M1, M2: 6 fingers each
set w_clamp           1.00   ;# M12, M13
set w_tail            1.00   ;# M5
set w_mirror_n        0.95   ;# M8, M9
set w_inv_n           0.80   ;# M10: 2 fingers
set w_load            1.15   ;# M3, M4
set w_pull_up         2.00   ;# M6: 2 fingers
set w_mirror_p        1.65   ;# M7: 3 fingers
set w_inv_p           1.40   ;# M11: 2 fingers

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
# Raise M3 and M4 0.25 off the pMOS band's floor: their gate contacts
# then fit below them, clear of the pair's gate bars
set y_n             $tpl::nmos_y0_um
set y_p             [tpl::pmos_y0]
set y_load            2.65   ;# M3, M4 Activ bottom
set y_bus_tail        0.85   ;# Metal2 buses over the pair
set y_bus_d           1.35   ;# d1 and d2
set y_via_n           1.00   ;# o and mirror Via1
set y_bar_n           1.78   ;# nMOS gate bars
set y_gc_n            1.93   ;# nMOS gate contacts
set y_bar_inv         1.85   ;# output gate bar
set y_gc_inv          2.00
set y_bar_p           2.16   ;# M6, M7 gate bars
set y_gc_p            2.40   ;# pMOS gate contacts
set y_bus_a_b         2.10   ;# A_b across the clamps, to M13
set y_bus_a           2.70   ;# A across the clamps, to M12
set y_via_load        2.90   ;# M3 and M4 drains down to d1 and d2
set y_bus_mirror      3.40   ;# Metal2 buses over the pMOS
set y_bus_o           4.10   ;# above M11's drain
set h_bar_pair        0.18
set h_bar_p           0.15
set h_bar             0.30   ;# bars with a contact
set w_bus             0.24
set w_m1              0.26
set w_strap           0.20   ;# VSS straps over pair fingers

# ----------------------------------------------------------------------
# Columns (device centres)
# ----------------------------------------------------------------------
# Pair, clamps and pair again in one diffusion about the clamps' VDD
# column; the loads sit over the pair's outer fingers
set x_mid            12.72   ;# clamps' VDD column, centre of the pair
set x_m1            [expr {$x_mid - 3.92}]
set x_m2            [expr {$x_mid + 3.92}]
set x_m12           [expr {$x_mid - 0.49}]
set x_m13           [expr {$x_mid + 0.49}]
set x_m3            [expr {$x_mid - 6.37}]
set x_m4            [expr {$x_mid + 6.37}]
set x_m6              9.94
set x_m7             16.00
set x_inv             1.68   ;# Y column, on a track
set x_m9              3.66   ;# M9, M8: o, VSS, mirror
set x_m8              4.64
set x_m5             20.59   ;# tail, alone
set x_a_b            11.28   ;# pair contacts, on tracks
set x_a              14.16

# Bare Via1 on the columns, without the template's pads: these would
# crowd the VSS straps over the pair's fingers and the next bus
proc bus {xs y} {
    foreach x $xs {
        tpl::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    tpl::rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $::w_bus / 2.0}] \
                 [expr {[lindex $xs end] + 0.15}] [expr {$y + $::w_bus / 2.0}]
}

tpl::begin diff2cmos_hv $sites
tpl::rails

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
set yc_pair      [expr {$y_n + $w_pair / 2.0}]
set yc_clamp     [expr {$y_n + $w_clamp / 2.0}]
set yc_tail      [expr {$y_n + $w_tail / 2.0}]
set yc_mirror_n  [expr {$y_n + $w_mirror_n / 2.0}]
set yc_inv_n     [expr {$y_n + $w_inv_n / 2.0}]
set yc_load      [expr {$y_load + $w_load / 2.0}]
set yc_pull_up   [expr {$y_p + $w_pull_up / 2.0}]
set yc_mirror_p  [expr {$y_p + $w_mirror_p / 2.0}]
set yc_inv_p     [expr {$y_p + $w_inv_p / 2.0}]

# input pair about the clamps, one diffusion
tpl::mos sg13_hv_nmos xm1  $x_m1  $yc_pair     "w $w_pair l $l_n nf 6"
tpl::mos sg13_hv_nmos xm12 $x_m12 $yc_clamp    "w $w_clamp l $l_n nf 1"
tpl::mos sg13_hv_nmos xm13 $x_m13 $yc_clamp    "w $w_clamp l $l_n nf 1"
tpl::mos sg13_hv_nmos xm2  $x_m2  $yc_pair     "w $w_pair l $l_n nf 6"
tpl::mos sg13_hv_nmos xm5  $x_m5  $yc_tail     "w $w_tail l $l_tail nf 1"
# M9, M8: VSS shared
tpl::mos sg13_hv_nmos xm9  $x_m9  $yc_mirror_n "w $w_mirror_n l $l_n nf 1"
tpl::mos sg13_hv_nmos xm8  $x_m8  $yc_mirror_n "w $w_mirror_n l $l_n nf 1"
tpl::mos sg13_hv_nmos xm10 $x_inv $yc_inv_n    "w $w_inv_n l $l_n nf 2"
tpl::mos sg13_hv_pmos xm3  $x_m3  $yc_load     "w $w_load l $l_p nf 1"
tpl::mos sg13_hv_pmos xm4  $x_m4  $yc_load     "w $w_load l $l_p nf 1"
tpl::mos sg13_hv_pmos xm6  $x_m6  $yc_pull_up  "w $w_pull_up l $l_p nf 2"
tpl::mos sg13_hv_pmos xm7  $x_m7  $yc_mirror_p "w $w_mirror_p l $l_p nf 3"
tpl::mos sg13_hv_pmos xm11 $x_inv $yc_inv_p    "w $w_inv_p l $l_p nf 2"

# ----------------------------------------------------------------------
# Column nets
# ----------------------------------------------------------------------
set c_pair  [concat [tpl::columns $x_m1 $l_n 6] [tpl::columns $x_m2 $l_n 6]]
set c_m5    [tpl::columns $x_m5  $l_tail 1]
set c_m8    [tpl::columns $x_m8  $l_n 1]
set c_m9    [tpl::columns $x_m9  $l_n 1]
set c_m10   [tpl::columns $x_inv $l_n 2]
set c_m3    [tpl::columns $x_m3  $l_p 1]
set c_m4    [tpl::columns $x_m4  $l_p 1]
set c_m6    [tpl::columns $x_m6  $l_p 2]
set c_m7    [tpl::columns $x_m7  $l_p 3]
set c_m11   [tpl::columns $x_inv $l_p 2]

set x_d1        [lmap i {0 2 4 6}       {lindex $c_pair $i}]
set x_tail      [lmap i {1 3 5 8 10 12} {lindex $c_pair $i}]
set x_d2        [lmap i {7 9 11 13}     {lindex $c_pair $i}]
set x_o_n       [lindex $c_m9 0]
set x_o_p       [lindex $c_m6 1]
set x_mirror_n  [lindex $c_m8 1]
set x_mirror_p  [lmap i {1 3} {lindex $c_m7 $i}]

set top_pair      [expr {$y_n + $w_pair}]
set top_mirror_n  [expr {$y_n + $w_mirror_n}]
set top_inv_n     [expr {$y_n + $w_inv_n}]
set y_vdd         [tpl::height]

# sources to the VSS rail
foreach x [list [lindex $c_m10 0] [lindex $c_m10 2] [lindex $c_m9 1] [lindex $c_m5 1]] {
    tpl::to_rail $x [expr {$y_n + 0.07}] 0
}
# sources to the VDD rail: the clamps' drain, M3, M4, M6, M7, M11
tpl::to_rail $x_mid [expr {$y_n + 0.07}] $y_vdd
foreach x [concat [lmap i {0 2} {lindex $c_m11 $i}] [lmap i {0 2} {lindex $c_m6 $i}] \
                  [lmap i {0 2} {lindex $c_m7 $i}]] {
    tpl::to_rail $x [expr {$y_p + 0.07}] $y_vdd
}
foreach x [list [lindex $c_m3 1] [lindex $c_m4 0]] {
    tpl::to_rail $x [expr {$y_load + 0.07}] $y_vdd
}

# ----------------------------------------------------------------------
# Pair buses: tail, d1, d2 on Metal2
# ----------------------------------------------------------------------
bus [concat $x_tail [lindex $c_m5 0]] $y_bus_tail
bus $x_d1 $y_bus_d
bus $x_d2 $y_bus_d

# ----------------------------------------------------------------------
# Gates: A_b on M1, A on M2; the clamps cross over on Metal2
# ----------------------------------------------------------------------
foreach xc [list $x_m1 $x_m2] {
    set f_pair [tpl::fingers $xc $l_n 6]
    tpl::gate_bar $xc $l_n 6 $top_pair $y_bar_n [expr {$y_bar_n + $h_bar_pair}] \
        [lindex $f_pair 0 0] [lindex $f_pair end 1]
}
tpl::polycontact $x_a_b $y_gc_n
tpl::polycontact $x_a   $y_gc_n
set a_b_box [list [expr {$x_a_b - 0.24}] [expr {$y_gc_n - 0.20}] \
                  [expr {$x_a_b + 0.24}] [expr {$y_gc_n + 0.20}]]
set a_box   [list [expr {$x_a - 0.24}] [expr {$y_gc_n - 0.20}] \
                  [expr {$x_a + 0.24}] [expr {$y_gc_n + 0.20}]]
tpl::rect m1 {*}$a_b_box
tpl::rect m1 {*}$a_box
# M12 (gate A) on d1, M13 (gate A_b) on d2: each finger's contact, then
# Metal2 to the other input's contact
foreach x_gc [list $x_m12 $x_m13] x_in [list $x_a $x_a_b] y_bus [list $y_bus_a $y_bus_a_b] {
    tpl::polycontact $x_gc $y_gc_n
    foreach x [list $x_gc $x_in] {
        tpl::wire m1 $w_m1 $x $y_gc_n $x $y_bus
        tpl::via via1 $x $y_bus
    }
    tpl::route m2 $w_bus $x_gc $y_bus $x_in $y_bus
}

# ----------------------------------------------------------------------
# Loads: over the pair's outer fingers, gates on VSS, drains down to d1
# and d2 on Metal2
# ----------------------------------------------------------------------
foreach x_gc [list $x_m3 $x_m4] x_drain [list [lindex $c_m3 0] [lindex $c_m4 1]] \
        x_bus [list [lindex $x_d1 0] [lindex $x_d2 end]] {
    tpl::polycontact $x_gc $y_gc_p
    tpl::wire m1 $w_strap $x_gc $y_gc_p $x_gc 0
    tpl::via via1 $x_drain $y_via_load h
    tpl::route m2 $w_bus $x_drain $y_via_load $x_drain $y_bus_d
    tpl::route m2 $w_bus $x_drain $y_bus_d $x_bus $y_bus_d
}

# ----------------------------------------------------------------------
# Pull-up M6 on d1, mirror input M7 on d2
# ----------------------------------------------------------------------
# gate bars out to a contact past the diffusion, then down to the buses;
# M6 stays where Magic writes no ThickGateOx steps at the tap gaps (TGO.f)
set f_m6     [tpl::fingers $x_m6 $l_p 2]
set f_m7     [tpl::fingers $x_m7 $l_p 3]
set x_gc_m6  [expr {[lindex $c_m6 0] - 0.50}]
set x_gc_m7  [expr {[lindex $c_m7 end] + 0.50}]
tpl::gate_bar $x_m6 $l_p 2 $y_p $y_bar_p [expr {$y_bar_p + $h_bar_p}] \
    [expr {$x_gc_m6 - 0.15}] [lindex $f_m6 end 1]
tpl::gate_bar $x_m7 $l_p 3 $y_p $y_bar_p [expr {$y_bar_p + $h_bar_p}] \
    [lindex $f_m7 0 0] [expr {$x_gc_m7 + 0.15}]
foreach x [list $x_gc_m6 $x_gc_m7] {
    tpl::polycontact $x $y_gc_p
    tpl::via via1 $x $y_gc_p
    tpl::route m2 $w_bus $x $y_gc_p $x $y_bus_d
}

# ----------------------------------------------------------------------
# Tail M5: gate on VDD
# ----------------------------------------------------------------------
tpl::polycontact $x_m5 $y_gc_n
tpl::wire m1 $w_m1 $x_m5 $y_gc_n $x_m5 $y_vdd

# ----------------------------------------------------------------------
# Mirror: M7 drains, M8 diode, M9 gate
# ----------------------------------------------------------------------
# gate bar to the drain
set f_m9 [tpl::fingers $x_m9 $l_n 1]
foreach xc [list $x_m9 $x_m8] {
    tpl::gate_bar $xc $l_n 1 $top_mirror_n $y_bar_n [expr {$y_bar_n + $h_bar}] \
        [lindex $f_m9 0 0] [expr {$x_mirror_n + 0.15}]
}
tpl::polycontact $x_mirror_n $y_gc_n
tpl::rect m1 [expr {$x_mirror_n - 0.13}] [expr {$top_mirror_n - 0.07}] \
             [expr {$x_mirror_n + 0.13}] [expr {$y_gc_n + 0.13}]
# M7 drains to M8
foreach x $x_mirror_p { tpl::via via1 $x $y_bus_mirror }
tpl::route m2 $w_bus $x_mirror_n $y_bus_mirror [lindex $x_mirror_p end] $y_bus_mirror
tpl::route m2 $w_bus $x_mirror_n $y_via_n $x_mirror_n $y_bus_mirror
tpl::via via1 $x_mirror_n $y_via_n

# ----------------------------------------------------------------------
# Output stage: o on M10 and M11 gates, Y
# ----------------------------------------------------------------------
set f_m10 [tpl::fingers $x_inv $l_n 2]
foreach y_activ [list $top_inv_n $y_p] l [list $l_n $l_p] {
    tpl::gate_bar $x_inv $l 2 $y_activ $y_bar_inv [expr {$y_bar_inv + $h_bar}] \
        [lindex $f_m10 0 0] [lindex $f_m10 end 1]
}
set x_gc_inv [expr {$x_inv + 0.47}]
tpl::polycontact $x_gc_inv $y_gc_inv
# o from M6's drain
tpl::via via1 $x_o_p $y_bus_o
tpl::route m2 $w_bus $x_gc_inv $y_bus_o $x_o_p $y_bus_o
tpl::route m2 $w_bus $x_o_n $y_via_n $x_o_n $y_bus_o
tpl::via via1 $x_o_n $y_via_n
tpl::route m2 $w_bus $x_gc_inv $y_gc_inv $x_gc_inv $y_bus_o
tpl::via via1 $x_gc_inv $y_gc_inv
# Y strap
set y_box [list [expr {$x_inv - 0.13}] [expr {$y_n + 0.07}] \
                [expr {$x_inv + 0.13}] [expr {$y_p + $w_inv_p - 0.07}]]
tpl::rect m1 {*}$y_box

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
tpl::pin A   metal1 {*}$a_box   input signal
tpl::pin A_b metal1 {*}$a_b_box input signal
tpl::pin Y   metal1 {*}$y_box   output signal
tpl::rail_pins
