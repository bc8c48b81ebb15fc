# ----------------------------------------------------------------------
# bias_hbt.tcl -- PTAT plus CTAT bias block, four rows, 38 sites
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Sizes (per finger; schematic widths are the totals)
# ----------------------------------------------------------------------
set sites         38
set rows          4
set mos_rows      2          ;# rows holding MOS, rails and taps
set mos_sites     16         ;# rails, taps and ThickGateOx
set w_mirror      2.00       ;# M1-M6, 2 fingers
set l_mirror      2.00
set w_m7          2.00       ;# 2 fingers
set l_m7          1.00
set w_m8          0.50
set l_m8         10.00
set w_m9          1.00
set w_m10         0.50
set l_startup     0.60       ;# M9, M10
set w_res         0.50
set l_r_ctat     18.98       ;# Rca1-Rca4, Rcb1-Rcb4
set l_r_ptat     21.20       ;# Rp
set l_r_vbq      18.00       ;# R5-R9
set res_end_um    0.43       ;# rppd poly past the body, each end
set res_head_um   0.15       ;# rppd head Metal1 centre from the poly end

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
set y_p1          2.40       ;# lower row pMOS Activ bottom
set y_p2          5.68       ;# upper row pMOS Activ bottom
set y_n2          7.48       ;# upper row nMOS Activ bottom, 2 um fingers
set y_n2_top      9.48       ;# upper row nMOS Activ top
set y_nw_top      6.49       ;# NWell top, 0.31 over M8
set y_bar_vp      1.85       ;# vp gate bar, lower row
set y_bar_vn      6.93       ;# vn gate bar, upper row
set y_bar_vbn     6.93       ;# M7 gate bar, upper row
set y_gc_small    8.10       ;# gate contact of M10
set y_vp_m3       6.30       ;# vp on Metal3
set y_bus_a       8.40       ;# Metal2 buses to the thin part
set y_bus_b       9.10
set y_via_n2      7.75       ;# via1 on the upper row drains
set y_vbn         [tpl::track_y 6]
set y_vbq         [tpl::track_y 8]
set y_res_ctat   11.20       ;# lowest bar of the CTAT and PTAT stack
set y_p_m2       19.60       ;# p on Metal2 over the stack
set pitch_res     0.98       ;# rppd stack pitch (generator's nx pitch)
set pitch_npn_x   5.80       ;# npn13G2 array: substrate rings shared
set pitch_npn_y   6.21
set w_m1          0.26
set w_bus         0.24
set w_m3          0.30
set w_strap       0.30       ;# Metal2 emitter straps

# ----------------------------------------------------------------------
# Columns (device centres)
# ----------------------------------------------------------------------
set x_m3          3.44       ;# mirror, lower row
set x_m1          8.96
set x_m2         14.48
set x_m4         20.00
set x_m8          6.31       ;# start-up pMOS, upper row
set x_m7          3.44       ;# upper row nMOS, drain over M3's
set x_m10         9.45
set x_m9         11.01
set x_m5         14.48
set x_m6         20.00
set x_res_ctat    0.40       ;# left end of every CTAT and PTAT poly
set x_b          20.70       ;# Metal2 b riser
set x_a          22.95       ;# Metal2 a riser
set x_vss_strap  23.65       ;# Metal1 VSS strap, three rails
set x_npn_l      27.00       ;# npn13G2 array columns
set x_npn_c       [expr {$x_npn_l + $pitch_npn_x}]
set x_npn_r       [expr {$x_npn_l + 2 * $pitch_npn_x}]
set x_q2          [expr {$x_npn_l + 3 * $pitch_npn_x}]
set x_p_riser    24.40       ;# p down into the array
set x_res_vbq    48.65       ;# first bar of the VBQ string

tpl::begin bias_hbt $sites 0 $rows
set x_mos [expr {$mos_sites * [tpl::site_w]}]
tpl::block_rails $mos_sites $mos_rows
set vdd_y  [tpl::row_h]
set vss_y  [expr {$mos_rows * [tpl::row_h]}]
set top_y  [tpl::height]
# npn13G2 rows: the array's Activ (-3.13 to 3.58 about each origin)
# centred on the block
set y_npn_m [expr {$top_y / 2.0 - 0.225}]
set y_npn_b [expr {$y_npn_m - $pitch_npn_y}]
set y_npn_t [expr {$y_npn_m + $pitch_npn_y}]

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
set ropt "guard 0 bar 0 vias 0"
set yc_p1    [expr {$y_p1 + $w_mirror / 2.0}]
set yc_p2    [expr {$y_p2 + $w_m8 / 2.0}]
set yc_n2    [expr {$y_n2 + $w_mirror / 2.0}]

# mirror pMOS, M1 and M2 in the middle
tpl::mos sg13_hv_pmos xm3 $x_m3 $yc_p1 "w $w_mirror l $l_mirror nf 2"
tpl::mos sg13_hv_pmos xm1 $x_m1 $yc_p1 "w $w_mirror l $l_mirror nf 2"
tpl::mos sg13_hv_pmos xm2 $x_m2 $yc_p1 "w $w_mirror l $l_mirror nf 2"
tpl::mos sg13_hv_pmos xm4 $x_m4 $yc_p1 "w $w_mirror l $l_mirror nf 2"
# start-up pull-up
tpl::mos sg13_hv_pmos xm8 $x_m8 $yc_p2 "w $w_m8 l $l_m8 nf 1"
# loop pair
tpl::mos sg13_hv_nmos xm5 $x_m5 $yc_n2 "w $w_mirror l $l_mirror nf 2"
tpl::mos sg13_hv_nmos xm6 $x_m6 $yc_n2 "w $w_mirror l $l_mirror nf 2"
# VBN diode and start-up nMOS, tops on one line
tpl::mos sg13_hv_nmos xm7  $x_m7  [expr {$y_n2_top - $w_m7 / 2.0}] \
    "w $w_m7 l $l_m7 nf 2"
tpl::mos sg13_hv_nmos xm10 $x_m10 [expr {$y_n2_top - $w_m10 / 2.0}] \
    "w $w_m10 l $l_startup nf 1"
tpl::mos sg13_hv_nmos xm9  $x_m9  [expr {$y_n2_top - $w_m9 / 2.0}] \
    "w $w_m9 l $l_startup nf 1"

# npn13G2 array, 3 x 3 about Q1; Q2 beside it; substrate rings shared
set npn_sites [list \
    xq8 $x_npn_l $y_npn_t  xq9 $x_npn_c $y_npn_t  xq10 $x_npn_r $y_npn_t \
    xq6 $x_npn_l $y_npn_m  xq1 $x_npn_c $y_npn_m  xq7  $x_npn_r $y_npn_m \
    xq3 $x_npn_l $y_npn_b  xq4 $x_npn_c $y_npn_b  xq5  $x_npn_r $y_npn_b \
    xq2 $x_q2    $y_npn_b]
foreach {inst xq yq} $npn_sites {
    tpl::kit_cell npn13G2 $inst $xq $yq
}

# CTAT and PTAT stack above the MOS part, lowest bar first: Rca and
# Rcb in A B B A A B B A, common centroid, then Rp
set stack {xrca1 xrcb1 xrcb2 xrca2 xrca3 xrcb3 xrcb4 xrca4 xrp}
set y_r [dict create]
foreach r $stack {
    set i [lsearch $stack $r]
    dict set y_r $r [expr {$y_res_ctat + $i * $pitch_res}]
    set l [expr {$r eq "xrp" ? $l_r_ptat : $l_r_ctat}]
    set xc [expr {$x_res_ctat + $l / 2.0 + $res_end_um}]
    tpl::resistor rppd $r $xc [dict get $y_r $r] \
        "w $w_res l $l m 1 nx 1 $ropt" 90
}

# VBQ string right of Q2: upright bars, R5 first
set string {xr5 xr6 xr7 xr8 xr9}
set x_r [dict create]
foreach r $string {
    set i [lsearch $string $r]
    dict set x_r $r [expr {$x_res_vbq + $i * $pitch_res}]
    tpl::resistor rppd $r [dict get $x_r $r] [expr {$top_y / 2.0}] \
        "w $w_res l $l_r_vbq m 1 nx 1 $ropt" 0
}

# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------
# Draw one NWell over both pMOS rows: Magic puts nBuLay under every
# NWell, and two nBuLay regions need 1.5 um between them (NBL.b)
tpl::rect nwell 0 [tpl::nwell_y] $x_mos $y_nw_top

# ----------------------------------------------------------------------
# Column nets
# ----------------------------------------------------------------------
set c_m3   [tpl::columns $x_m3  $l_mirror 2]
set c_m1   [tpl::columns $x_m1  $l_mirror 2]
set c_m2   [tpl::columns $x_m2  $l_mirror 2]
set c_m4   [tpl::columns $x_m4  $l_mirror 2]
set c_m5   [tpl::columns $x_m5  $l_mirror 2]
set c_m6   [tpl::columns $x_m6  $l_mirror 2]
set c_m8   [tpl::columns $x_m8  $l_m8 1]
set c_m7   [tpl::columns $x_m7  $l_m7 2]
set c_m10  [tpl::columns $x_m10 $l_startup 1]
set c_m9   [tpl::columns $x_m9  $l_startup 1]

# mirror sources to VDD
foreach c [list $c_m3 $c_m1 $c_m2 $c_m4] {
    foreach x [list [lindex $c 0] [lindex $c 2]] {
        tpl::to_rail $x [expr {$y_p1 + $w_mirror - 0.07}] $vdd_y
    }
}
# M8 source to VDD
tpl::to_rail [lindex $c_m8 0] [expr {$y_p2 + 0.07}] $vdd_y
# VBN diode sources to VSS
tpl::to_rail [lindex $c_m7 0] [expr {$y_n2_top - $w_m7 + 0.07}] $vss_y
tpl::to_rail [lindex $c_m7 2] [expr {$y_n2_top - 0.07}] $vss_y

# ----------------------------------------------------------------------
# Gates, lower row: vp
# ----------------------------------------------------------------------
set y_gc_vp [expr {$y_bar_vp + 0.15}]
foreach xc [list $x_m3 $x_m1 $x_m2 $x_m4] {
    tpl::gate_bar $xc $l_mirror 2 $y_p1 $y_bar_vp [expr {$y_bar_vp + 0.30}] \
        [expr {$xc - 2.19}] [expr {$xc + 2.19}]
}
tpl::rect poly [expr {$x_m3 - 2.19}] $y_bar_vp [expr {$x_m4 + 2.19}] [expr {$y_bar_vp + 0.30}]
# M1 diode: drain down to the bar
tpl::polycontact $x_m1 $y_gc_vp
tpl::wire m1 $w_m1 $x_m1 [expr {$y_gc_vp - 0.13}] $x_m1 [expr {$y_p1 + 0.07}]

# ----------------------------------------------------------------------
# Gates, upper row
# ----------------------------------------------------------------------
# vn: one bar under M9, M5 and M6; M5 diode
set y_gc_vn [expr {$y_bar_vn + 0.15}]
tpl::gate_bar $x_m9 $l_startup 1 [expr {$y_n2_top - $w_m9}] $y_bar_vn [expr {$y_bar_vn + 0.30}] \
    [expr {$x_m9 - 0.30}] [expr {$x_m9 + 0.30}]
foreach xc [list $x_m5 $x_m6] {
    tpl::gate_bar $xc $l_mirror 2 $y_n2 $y_bar_vn [expr {$y_bar_vn + 0.30}] \
        [expr {$xc - 2.19}] [expr {$xc + 2.19}]
}
tpl::rect poly [expr {$x_m9 - 0.30}] $y_bar_vn [expr {$x_m6 + 2.19}] [expr {$y_bar_vn + 0.30}]
tpl::polycontact $x_m5 $y_gc_vn
tpl::wire m1 $w_m1 $x_m5 [expr {$y_gc_vn - 0.13}] $x_m5 [expr {$y_n2 + 0.07}]

# M8 gate on vn: its right end up to the vn bar, in poly
tpl::rect poly [expr {$x_m9 - 0.30}] [expr {$y_p2 + $w_m8}] \
               [expr {$x_m8 + $l_m8 / 2.0}] $y_bar_vn

# M7 diode: own gate bar below, contact under the drain
set y_gc_vbn [expr {$y_bar_vbn + 0.15}]
tpl::gate_bar $x_m7 $l_m7 2 [expr {$y_n2_top - $w_m7}] $y_bar_vbn [expr {$y_bar_vbn + 0.30}] \
    [expr {$x_m7 - $l_m7 - 0.19}] [expr {$x_m7 + $l_m7 + 0.19}]
tpl::polycontact $x_m7 $y_gc_vbn
tpl::wire m1 $w_m1 $x_m7 [expr {$y_gc_vbn - 0.13}] $x_m7 [expr {$y_n2_top - $w_m7 + 0.07}]

# M10 gate on s: contact below, over to the s column
set x_s [lindex $c_m9 1]
tpl::rect poly [expr {$x_m10 - $l_startup / 2.0}] [expr {$y_gc_small - 0.15}] \
               [expr {$x_m10 + $l_startup / 2.0}] [expr {$y_n2_top - $w_m10}]
tpl::polycontact $x_m10 $y_gc_small
tpl::route m1 $w_m1 $x_m10 $y_gc_small $x_s $y_gc_small

# s: M8 drain up to the M9 drain
tpl::wire m1 $w_m1 $x_s [expr {$y_p2 + 0.07}] $x_s [expr {$y_n2_top - 0.07}]

# Tie the start-up sources to a, not VSS: M8's current then flows into
# branch a while the loop runs, which tips the loop off the low currents
# at which its gain is 1, and M10 is off once s follows a
set x_src_m10 [lindex $c_m10 1]
set x_src_m9  [lindex $c_m9 0]
set y_src_m9  [expr {$y_n2_top - $w_m9 / 2.0}]
set y_src_m10 [expr {$y_n2_top - $w_m10 / 2.0}]
tpl::wire m1 $w_m1 $x_src_m10 $y_src_m10 $x_src_m9 $y_src_m10
tpl::via via1 $x_src_m9 $y_src_m9
tpl::route m2 $w_bus $x_src_m9 $y_bus_a $x_src_m9 $y_src_m9

# ----------------------------------------------------------------------
# Lower row to upper row: VBN, vp, vn
# ----------------------------------------------------------------------
set yc_drain [expr {$y_p1 + $w_mirror / 2.0}]
# VBN: M3 drain, M7 drain, the Metal3 pin track
set y_m7_via [expr {$y_n2_top - $w_m7 / 2.0}]
tpl::via via1 $x_m3 $yc_drain
tpl::via via1 $x_m3 $y_m7_via
tpl::via via2 $x_m3 $y_vbn
tpl::route m2 $w_bus $x_m3 $y_vbn $x_m3 $y_m7_via
tpl::route m3 $w_m3 [expr {$w_m3 / 2.0}] $y_vbn $x_m3 $y_vbn

# vp: M1 drain, M10 drain; M6 drain over Metal3
set y_m10_via [expr {$y_n2_top - $w_m10 / 2.0}]
tpl::via via1 $x_m1 $yc_drain
tpl::via via1 $x_m1 $y_m10_via
tpl::route m2 $w_bus $x_m1 $yc_drain $x_m1 $y_m10_via
tpl::via via1 $x_m6 $y_via_n2
tpl::route m2 $w_bus $x_m6 $y_vp_m3 $x_m6 $y_via_n2
tpl::via via2 $x_m1 $y_vp_m3
tpl::via via2 $x_m6 $y_vp_m3
tpl::route m3 $w_m3 $x_m1 $y_vp_m3 $x_m6 $y_vp_m3

# vn: M2 drain to M5 drain
tpl::via via1 $x_m2 $yc_drain
tpl::via via1 $x_m5 $y_via_n2
tpl::route m2 $w_bus $x_m2 $yc_drain $x_m5 $y_via_n2

# ----------------------------------------------------------------------
# npn13G2: collector and base joined on the right
# ----------------------------------------------------------------------
# offsets from the cell origin: kit's C bar 1.01 to 1.25 and B bar
# -1.26 to -1.02 in y; our link right of both
set y_c_off    1.13
set x_link_off 1.50
foreach {inst xq yq} $npn_sites {
    set x_link [expr {$xq + $x_link_off}]
    tpl::rect m1 [expr {$xq + 0.90}] [expr {$yq + 1.01}] [expr {$x_link + 0.13}] [expr {$yq + 1.25}]
    tpl::rect m1 [expr {$xq + 0.95}] [expr {$yq - 1.26}] [expr {$x_link + 0.13}] [expr {$yq - 1.02}]
    tpl::wire m1 $w_m1 $x_link [expr {$yq - 1.26}] $x_link [expr {$yq + 1.25}]
}

# p: collector bars of the upper and lower rows joined; the outer
# columns' links run from the lower row to the upper row
foreach yq [list $y_npn_b $y_npn_t] {
    tpl::rect m1 [expr {$x_npn_l - 0.925}] [expr {$yq + 1.01}] \
                 [expr {$x_npn_r + $x_link_off + 0.13}] [expr {$yq + 1.25}]
}
foreach xq [list $x_npn_l $x_npn_r] {
    set x_link [expr {$xq + $x_link_off}]
    tpl::wire m1 $w_m1 $x_link [expr {$y_npn_b - 1.26}] $x_link [expr {$y_npn_t + 1.25}]
}

# emitters of the array: one Metal2 strap a column, rail to rail
foreach xq [list $x_npn_l $x_npn_c $x_npn_r] {
    tpl::route m2 $w_strap $xq 0 $xq $top_y
    tpl::via via1 $xq 0 h
    tpl::via via1 $xq $top_y h
}

# ----------------------------------------------------------------------
# CTAT and PTAT stack: links, a, b, p and VSS
# ----------------------------------------------------------------------
# heads: left ends, right ends of the CTAT bars and of Rp
set x_head_l   [expr {$x_res_ctat + $res_head_um}]
set x_head_r   [expr {$x_res_ctat + $l_r_ctat + 2 * $res_end_um - $res_head_um}]
set x_head_rp  [expr {$x_res_ctat + $l_r_ptat + 2 * $res_end_um - $res_head_um}]

# Rca: a, Rca1 left to Rca2, right to Rca3, left to Rca4, VSS; Rcb: b,
# Rcb1 left to Rcb2, right to Rcb3, left to Rcb4, VSS
# neighbours joined in Metal1
foreach {x r_low r_high} [list $x_head_l xrcb1 xrcb2  $x_head_r xrca2 xrca3 \
                               $x_head_l xrcb3 xrcb4] {
    tpl::rect m1 [expr {$x - 0.105}] [expr {[dict get $y_r $r_low] - 0.23}] \
                 [expr {$x + 0.105}] [expr {[dict get $y_r $r_high] + 0.23}]
}
# jumps over the other string in Metal2
foreach {x r_low r_high} [list $x_head_l xrca1 xrca2  $x_head_l xrca3 xrca4 \
                               $x_head_r xrcb2 xrcb3] {
    tpl::via via1 $x [dict get $y_r $r_low] h
    tpl::via via1 $x [dict get $y_r $r_high] h
    tpl::route m2 $w_bus $x [dict get $y_r $r_low] $x [dict get $y_r $r_high]
}

# a: M5 and M9 sources, Rca1, Q1 over Metal3
foreach x [list [lindex $c_m5 0] [lindex $c_m5 2]] { tpl::via via1 $x $y_bus_a }
tpl::route m2 $w_bus $x_src_m9 $y_bus_a $x_a $y_bus_a
tpl::route m2 $w_bus $x_a $y_bus_a $x_a [dict get $y_r xrca1]
tpl::route m1 $w_m1 $x_head_r [dict get $y_r xrca1] $x_a [dict get $y_r xrca1]
tpl::via via1 $x_a [dict get $y_r xrca1] h
set x_a_q1 [expr {$x_npn_c + $x_link_off}]
set y_a_q1 [expr {$y_npn_m + $y_c_off}]
tpl::via via2 $x_a $y_a_q1
tpl::via_stack $x_a_q1 $y_a_q1
tpl::route m3 $w_m3 $x_a $y_a_q1 $x_a_q1 $y_a_q1

# b: M6 sources, Rcb1, Rp
foreach x [list [lindex $c_m6 0] [lindex $c_m6 2]] { tpl::via via1 $x $y_bus_b }
tpl::route m2 $w_bus [lindex $c_m6 0] $y_bus_b [lindex $c_m6 2] $y_bus_b
tpl::route m2 $w_bus $x_b $y_bus_b $x_b [dict get $y_r xrp]
tpl::route m1 $w_m1 $x_head_r [dict get $y_r xrcb1] $x_b [dict get $y_r xrcb1]
tpl::via via1 $x_b [dict get $y_r xrcb1] h
tpl::route m2 $w_bus $x_b [dict get $y_r xrp] $x_head_rp [dict get $y_r xrp]
tpl::via via1 $x_head_rp [dict get $y_r xrp] h

# p: Rp's left end over the stack in Metal2, down into the upper row
set y_p_row [expr {$y_npn_t + $y_c_off}]
tpl::via via1 $x_head_l [dict get $y_r xrp] h
tpl::route m2 $w_bus $x_head_l [dict get $y_r xrp] $x_head_l $y_p_m2
tpl::route m2 $w_bus $x_head_l $y_p_m2 $x_p_riser $y_p_m2
tpl::route m2 $w_bus $x_p_riser $y_p_m2 $x_p_riser $y_p_row
tpl::via via1 $x_p_riser $y_p_row h
tpl::rect m1 [expr {$x_p_riser - 0.25}] [expr {$y_npn_t + 1.01}] \
             [expr {$x_npn_l - 0.90}] [expr {$y_npn_t + 1.25}]

# VSS: Rca4 and Rcb4 over to the strap
foreach r {xrcb4 xrca4} {
    tpl::route m1 $w_m1 $x_head_r [dict get $y_r $r] $x_vss_strap [dict get $y_r $r]
}

# ----------------------------------------------------------------------
# VBQ string: links, e2 and VSS
# ----------------------------------------------------------------------
# heads: lower and upper ends of the upright bars
set y_head_lo [expr {$top_y / 2.0 - $l_r_vbq / 2.0 - $res_end_um + $res_head_um}]
set y_head_hi [expr {$top_y / 2.0 + $l_r_vbq / 2.0 + $res_end_um - $res_head_um}]
foreach {y r_left r_right} [list $y_head_hi xr5 xr6  $y_head_lo xr6 xr7 \
                                 $y_head_hi xr7 xr8  $y_head_lo xr8 xr9] {
    tpl::rect m1 [expr {[dict get $x_r $r_left] - 0.23}] [expr {$y - 0.105}] \
                 [expr {[dict get $x_r $r_right] + 0.23}] [expr {$y + 0.105}]
}
# e2: Q2 emitter down and over to R5's lower end
set x_r5 [dict get $x_r xr5]
tpl::route m2 $w_bus $x_q2 $y_npn_b $x_q2 $y_head_lo
tpl::route m2 $w_bus $x_q2 $y_head_lo $x_r5 $y_head_lo
tpl::via via1 $x_r5 $y_head_lo h
# R9's upper end to the VSS rail
set x_r9 [dict get $x_r xr9]
tpl::wire m1 $w_m1 $x_r9 $y_head_hi $x_r9 $top_y

# VBQ: M4 drain to Q2 on the Metal3 pin track
set x_vbq_q [expr {$x_q2 + $x_link_off}]
tpl::via_stack $x_m4 $y_vbq
tpl::via_stack $x_vbq_q $y_vbq
tpl::route m3 $w_m3 $x_m4 $y_vbq $x_vbq_q $y_vbq

# ----------------------------------------------------------------------
# VSS rails and strap
# ----------------------------------------------------------------------
# lowest and highest rails over the whole width, the MOS part's upper
# rail on to the strap, which joins all three
set rw [expr {$tpl::rail_w_um / 2.0}]
tpl::rect m1 $x_mos -$rw $tpl::width $rw
tpl::rect m1 0 [expr {$top_y - $rw}] $tpl::width [expr {$top_y + $rw}]
tpl::rect m1 $x_mos [expr {$vss_y - $rw}] $x_vss_strap [expr {$vss_y + $rw}]
tpl::wire m1 $w_m1 $x_vss_strap 0 $x_vss_strap $top_y

# ----------------------------------------------------------------------
# ThickGateOx over the MOS part only
# ----------------------------------------------------------------------
# End ThickGateOx on the site boundary after the MOS part's last tap
# segment (TGO.b): Magic finds no npn13G2 under it, and lvs then fails
tpl::thick_ox 0 -$tpl::tgo_ext_um $x_mos [expr {$vss_y + $tpl::tgo_ext_um}]

# ----------------------------------------------------------------------
# EXTBlock over each rppd stack
# ----------------------------------------------------------------------
# Give EXTBlock (111/0) as a mask hint, one rectangle a stack: this
# Magic writes none for rppd from the kit's cifout rule, and an rppd
# without it is no device to lvs. Two rectangles over one stack broke
# EXTB.b.
set extb_ctat [list \
    [expr {$x_res_ctat - 0.18}] \
    [expr {[dict get $y_r xrca1] - 0.43}] \
    [expr {$x_res_ctat + $l_r_ptat + 2 * $res_end_um + 0.18}] \
    [expr {[dict get $y_r xrp] + 0.43}]]
set extb_vbq [list \
    [expr {$x_r5 - 0.43}] \
    [expr {$y_head_lo - $res_head_um - 0.18}] \
    [expr {$x_r9 + 0.43}] \
    [expr {$y_head_hi + $res_head_um + 0.18}]]
property MASKHINTS_EXTBLOCK [join [concat $extb_ctat $extb_vbq]]

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
tpl::pin VBN metal3 0 [expr {$y_vbn - 0.15}] [expr {$x_m3 + 0.15}] [expr {$y_vbn + 0.15}] output signal
tpl::pin VBQ metal3 [expr {$x_m4 - 0.15}] [expr {$y_vbq - 0.15}] [expr {$x_vbq_q + 0.15}] [expr {$y_vbq + 0.15}] output signal
tpl::block_rail_pins $x_mos
