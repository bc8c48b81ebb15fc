# ----------------------------------------------------------------------
# bias_hbt.tcl -- VBE-referenced bias block, two rows, 41 sites
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Sizes (per finger; schematic widths are the totals)
# ----------------------------------------------------------------------
set sites         41
set rows          2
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
set l_r_loop     15.00       ;# R1-R4
set l_r_vbq      18.00       ;# R5-R8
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
set y_gc_m8       6.50       ;# M8 gate contact
set y_vp_m3       6.30       ;# vp on Metal3
set y_bus_a       8.40       ;# Metal2 buses to the thin part
set y_bus_b       9.10
set y_via_n2      7.75       ;# via1 on the upper row drains
set y_vbn         [tpl::track_y 6]
set y_vbq         [tpl::track_y 8]
set y_npn         4.815      ;# npn13G2 origin
set y_res         5.04       ;# centre of the rppd stack
set pitch_res     0.98       ;# rppd stack pitch (generator's nx pitch)
set w_m1          0.26
set w_bus         0.24
set w_m3          0.30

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
set x_q1         27.84       ;# npn13G2 origins
set x_q2         35.14
set x_vss_strap  38.90       ;# Metal1 VSS strap, both rails
set x_res_poly   39.48       ;# left end of every rppd body's poly

tpl::begin bias_hbt $sites 0 $rows
set x_mos [expr {$mos_sites * [tpl::site_w]}]
tpl::block_rails $mos_sites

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

# npn13G2, alike and side by side
tpl::kit_cell npn13G2 xq1 $x_q1 $y_npn
tpl::kit_cell npn13G2 xq2 $x_q2 $y_npn

# rppd stack: R1-R4 above R5-R8, left ends aligned
set res_order {R1 R2 R3 R4 R5 R6 R7 R8}
set y_r [dict create]
foreach r $res_order i {0 1 2 3 4 5 6 7} {
    dict set y_r $r [expr {$y_res + (3.5 - $i) * $pitch_res}]
}
foreach r $res_order {
    set l [expr {$r in {R1 R2 R3 R4} ? $l_r_loop : $l_r_vbq}]
    set xc [expr {$x_res_poly + $l / 2.0 + $res_end_um}]
    tpl::resistor rppd x[string tolower $r] $xc [dict get $y_r $r] \
        "w $w_res l $l m 1 nx 1 $ropt" 90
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
set vdd_y  [tpl::row_h]
set vss_y  [tpl::height]

# mirror sources to VDD
foreach c [list $c_m3 $c_m1 $c_m2 $c_m4] {
    foreach x [list [lindex $c 0] [lindex $c 2]] {
        tpl::to_rail $x [expr {$y_p1 + $w_mirror - 0.07}] $vdd_y
    }
}
# M8 source to VDD
tpl::to_rail [lindex $c_m8 0] [expr {$y_p2 + 0.07}] $vdd_y
# start-up and VBN nMOS sources to VSS
tpl::to_rail [lindex $c_m7 2]  [expr {$y_n2_top - 0.07}] $vss_y
tpl::to_rail [lindex $c_m10 1] [expr {$y_n2_top - $w_m10 + 0.07}] $vss_y
tpl::to_rail [lindex $c_m9 0]  [expr {$y_n2_top - $w_m9 + 0.07}] $vss_y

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

# M8 gate on VSS: contact above its left end, up the M7 source column
set x_gc_m8 [lindex $c_m7 0]
tpl::rect poly [expr {$x_gc_m8 - 0.15}] [expr {$y_p2 + $w_m8}] \
               [expr {$x_gc_m8 + 0.15}] [expr {$y_gc_m8 + 0.15}]
tpl::polycontact $x_gc_m8 $y_gc_m8
tpl::wire m1 $w_m1 $x_gc_m8 [expr {$y_gc_m8 - 0.13}] $x_gc_m8 $vss_y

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
foreach xq [list $x_q1 $x_q2] {
    set x_link [expr {$xq + $x_link_off}]
    tpl::rect m1 [expr {$xq + 0.90}] [expr {$y_npn + 1.01}] [expr {$x_link + 0.13}] [expr {$y_npn + 1.25}]
    tpl::rect m1 [expr {$xq + 0.95}] [expr {$y_npn - 1.26}] [expr {$x_link + 0.13}] [expr {$y_npn - 1.02}]
    tpl::wire m1 $w_m1 $x_link [expr {$y_npn - 1.26}] $x_link [expr {$y_npn + 1.25}]
}

# a: M5 sources to Q1
set x_a [expr {$x_q1 + $x_link_off}]
set y_a [expr {$y_npn + $y_c_off}]
foreach x [list [lindex $c_m5 0] [lindex $c_m5 2]] { tpl::via via1 $x $y_bus_a }
tpl::route m2 $w_bus [lindex $c_m5 0] $y_bus_a $x_a $y_bus_a
tpl::route m2 $w_bus $x_a $y_bus_a $x_a $y_a
tpl::via via1 $x_a $y_a

# Q1 emitter to the VSS rail
tpl::route m2 0.30 $x_q1 0 $x_q1 [expr {$y_npn - 0.60}]
tpl::via via1 $x_q1 0 h

# VBQ: M4 drain to Q2 on the Metal3 pin track
set x_vbq_q [expr {$x_q2 + $x_link_off}]
tpl::via_stack $x_m4 $y_vbq
tpl::wire m1 $w_m1 $x_vbq_q [expr {$y_vbq - 0.25}] $x_vbq_q [expr {$y_npn - 1.02}]
tpl::via_stack $x_vbq_q $y_vbq
tpl::route m3 $w_m3 $x_m4 $y_vbq $x_vbq_q $y_vbq

# ----------------------------------------------------------------------
# rppd stack: string links, b, e2 and VSS
# ----------------------------------------------------------------------
# heads: left ends, right ends of R1-R4, right ends of R5-R8
set x_head_l   [expr {$x_res_poly + $res_head_um}]
set x_head_r15 [expr {$x_res_poly + $l_r_loop + 2 * $res_end_um - $res_head_um}]
set x_head_r18 [expr {$x_res_poly + $l_r_vbq + 2 * $res_end_um - $res_head_um}]
# string links
foreach {x r_up r_down} [list $x_head_r15 R1 R2  $x_head_l R2 R3  $x_head_r15 R3 R4 \
                               $x_head_r18 R5 R6  $x_head_l R6 R7  $x_head_r18 R7 R8] {
    tpl::rect m1 [expr {$x - 0.105}] [expr {[dict get $y_r $r_down] - 0.23}] \
                 [expr {$x + 0.105}] [expr {[dict get $y_r $r_up] + 0.23}]
}

# b: M6 sources to R1
foreach x [list [lindex $c_m6 0] [lindex $c_m6 2]] { tpl::via via1 $x $y_bus_b }
tpl::route m2 $w_bus [lindex $c_m6 0] $y_bus_b $x_head_l $y_bus_b
tpl::route m2 $w_bus $x_head_l $y_bus_b $x_head_l [dict get $y_r R1]
tpl::via via1 $x_head_l [dict get $y_r R1] h

# e2: Q2 emitter to R5
tpl::route m2 $w_bus $x_q2 [dict get $y_r R5] $x_head_l [dict get $y_r R5]
tpl::via via1 $x_head_l [dict get $y_r R5] h

# VSS: rails on across the thin part, a strap between them, R4 and R8
tpl::rect m1 $x_mos [expr {-$tpl::rail_w_um / 2.0}] $tpl::width [expr {$tpl::rail_w_um / 2.0}]
tpl::rect m1 $x_mos [expr {$vss_y - $tpl::rail_w_um / 2.0}] $tpl::width [expr {$vss_y + $tpl::rail_w_um / 2.0}]
tpl::wire m1 $w_m1 $x_vss_strap 0 $x_vss_strap $vss_y
foreach r {R4 R8} {
    tpl::wire m1 $w_m1 [expr {$x_vss_strap - 0.13}] [dict get $y_r $r] $x_head_l [dict get $y_r $r]
}

# ----------------------------------------------------------------------
# ThickGateOx over the MOS part only
# ----------------------------------------------------------------------
# End ThickGateOx on the site boundary after the MOS part's last tap
# segment (TGO.b): Magic finds no npn13G2 under it, and lvs then fails
tpl::thick_ox 0 -$tpl::tgo_ext_um $x_mos [expr {$vss_y + $tpl::tgo_ext_um}]

# ----------------------------------------------------------------------
# EXTBlock over the rppd stack
# ----------------------------------------------------------------------
# Give EXTBlock (111/0) as a mask hint over the whole stack: this Magic
# writes none for rppd from the kit's cifout rule, and an rppd without it
# is no device to lvs. One rectangle for both strings: two broke EXTB.b.
set y_extb_top [expr {[dict get $y_r R1] + 0.43}]
set y_extb_bot [expr {[dict get $y_r R8] - 0.43}]
set x_extb_0   [expr {$x_res_poly - 0.18}]
set x_extb_1   [expr {$x_res_poly + $l_r_vbq + 2 * $res_end_um + 0.18}]
property MASKHINTS_EXTBLOCK "$x_extb_0 $y_extb_bot $x_extb_1 $y_extb_top"

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
tpl::pin VBN metal3 0 [expr {$y_vbn - 0.15}] [expr {$x_m3 + 0.15}] [expr {$y_vbn + 0.15}] output signal
tpl::pin VBQ metal3 [expr {$x_m4 - 0.15}] [expr {$y_vbq - 0.15}] [expr {$x_vbq_q + 0.15}] [expr {$y_vbq + 0.15}] output signal
tpl::block_rail_pins $x_mos
