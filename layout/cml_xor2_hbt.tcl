# ----------------------------------------------------------------------
# cml_xor2_hbt.tcl -- npn13G2 Gilbert XOR2 block, six rows, 42 sites
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
set sites          42
set rows           6
set w_res          0.50       ;# rsil bars
set w_tail         0.50       ;# R3 bars
set l_long        20.43       ;# R5, R6, R7 bars
set l_trim        20.42       ;# 4 of R5 and R6: exact totals
set l_load        15.85       ;# R1, R2: 3 bars, 47.56 um
set l_load_mid    15.86
set l_tail        12.90       ;# R3: 5 bars, 64.5 um
set l_bleed       15.32       ;# R7: 14 bars, 214.5 um
set l_bleed_mid   15.33
set l_follow      10.00       ;# R4: 5 bars, 50 um
set pitch_bar      0.68       ;# rsil bar pitch (Gat.b 0.18)
set pitch_wide     0.70       ;# R3 and its mirror R4: Gat.b up to w 0.52
set pitch_npn      6.60       ;# npn13G2 pitch: pSD overlaps, rings 0.30 apart
set w_m1           0.26
set w_bus          0.24
set w_stub         0.30       ;# Metal2 exits, as wide as the via pads
set w_m3           0.30
set w_strap        0.30

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
set y_npn          3.90       ;# npn13G2 origin: ring 0.335 over ThickGateOx
set y_poly_top    29.45       ;# rsil poly top, every bar
set y_el           5.60       ;# Metal3 tracks over the npn13G2 row
set y_out          6.20       ;# Y and Y_b between el and fc,
set y_out_b        6.80       ;#   alike neighbours for both
set y_fc           7.40
set y_eu           8.00       ;# eu1, eu2, bs, bs_b
set y_et           8.60
set y_vbq          [tpl::track_y 8]
set y_in           2.10       ;# A
set y_in_b         1.50       ;# A_b
set y_bs_link      1.90       ;# Metal1 follower emitter to lower base
set y_pin_b        1.20       ;# B, B_b Metal2 pins, lower end

# npn13G2 terminals from its origin: C bar y 1.01 to 1.25, B bar y
# -1.26 to -1.02, E on a Metal2 pad x +-0.925, y -0.785 to 0.77
set y_c_off        1.13
set y_b_off       -1.14
set y_e_top        0.77
set y_e_bot       -0.785
set x_cb_off       1.30       ;# C and B exits beside the E pad
set x_e_off        0.60       ;# E exits inside the E pad
set x_bar_end      0.90       ;# C and B bars extended from here
set x_bar_ext      1.45       ;#   to here

tpl::begin cml_xor2_hbt $sites 0 $rows
set width  $tpl::width
set height [tpl::height]
set x_mid  [expr {$width / 2.0}]

# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------
# Tapped VSS rail at y = 0 only; the others are plain Metal1 over the
# rsil bars. No VDD rail at y = 5.04: it would cross the npn13G2 row.
# No ntap and no NWell: no device here sits in NWell.
tpl::block_rails {} 0
set y_rails_vss [list [expr {2 * [tpl::row_h]}] [expr {4 * [tpl::row_h]}] $height]
set y_rails_vdd [list [expr {3 * [tpl::row_h]}] [expr {5 * [tpl::row_h]}]]
set rail_h [expr {$tpl::rail_w_um / 2.0}]
foreach y [concat $y_rails_vss $y_rails_vdd] {
    tpl::rect m1 0 [expr {$y - $rail_h}] $width [expr {$y + $rail_h}]
}

# ----------------------------------------------------------------------
# npn13G2 row
# ----------------------------------------------------------------------
# Left to right, mirrored about Q7: the mirror swaps B and B_b, bs and
# bs_b, eu1 and eu2, Y and Y_b, and maps A and A_b each on itself.
set npn_order {Q9 Q6 Q4 Q3 Q7 Q1 Q2 Q5 Q8}
set x_q [dict create]
foreach q $npn_order i {0 1 2 3 4 5 6 7 8} {
    set x [expr {$x_mid + ($i - 4) * $pitch_npn}]
    dict set x_q $q $x
    tpl::kit_cell npn13G2 x[string tolower $q] $x $y_npn
}

# exits: C and B on the outer side of the E pad, E on the inner side
proc side {q} { expr {$q in {Q9 Q6 Q4 Q3 Q7} ? -1 : 1} }
proc x_cb {q} { expr {[dict get $::x_q $q] + [side $q] * $::x_cb_off} }
proc x_e  {q} { expr {[dict get $::x_q $q] - [side $q] * $::x_e_off} }
set y_c  [expr {$y_npn + $y_c_off}]
set y_b  [expr {$y_npn + $y_b_off}]
set y_e_pad_top [expr {$y_npn + $y_e_top}]
set y_e_pad_bot [expr {$y_npn + $y_e_bot}]
foreach q $npn_order {
    set x  [dict get $x_q $q]
    set s  [side $q]
    set x0 [expr {$x + $s * $x_bar_end}]
    set x1 [expr {$x + $s * $x_bar_ext}]
    tpl::rect m1 [expr {min($x0,$x1)}] [expr {$y_c - 0.12}] [expr {max($x0,$x1)}] [expr {$y_c + 0.12}]
    tpl::rect m1 [expr {min($x0,$x1)}] [expr {$y_b - 0.12}] [expr {max($x0,$x1)}] [expr {$y_b + 0.12}]
}

# ----------------------------------------------------------------------
# rsil bars
# ----------------------------------------------------------------------
# Strings left to right, their bar lengths left to right. Bars hang
# from one top line, so a shorter bar's lower head sits higher. Keep the
# bars as long as the block allows: each bar adds its two rsil heads,
# about 18 ohm in the kit's model, over one device of the same l.
set strings [list \
    R6 28 $w_res \
    R1  3 $w_res \
    R4  5 $w_res \
    R7 14 $w_res \
    R3  5 $w_tail \
    R2  3 $w_res \
    R5 28 $w_res]
set lengths [dict create \
    R6 [concat [lrepeat 24 $l_long] [lrepeat 4 $l_trim]] \
    R1 [list $l_load $l_load_mid $l_load] \
    R4 [lrepeat 5 $l_follow] \
    R7 [concat [lrepeat 6 $l_bleed] [lrepeat 2 $l_bleed_mid] [lrepeat 6 $l_bleed]] \
    R3 [lrepeat 5 $l_tail] \
    R2 [list $l_load $l_load_mid $l_load] \
    R5 [concat [lrepeat 4 $l_trim] [lrepeat 24 $l_long]]]

# bar centres, then the array centred on the block
set xs {}
set prev ""
foreach {r n w} $strings {
    for {set k 0} {$k < $n} {incr k} {
        if {$xs eq ""} {
            lappend xs 0.0
        } else {
            set p [expr {($r in {R3 R4} || $prev in {R3 R4}) ? $pitch_wide : $pitch_bar}]
            lappend xs [expr {[lindex $xs end] + $p}]
        }
        set prev $r
    }
}
set shift [expr {$x_mid - [lindex $xs end] / 2.0}]
set x_bar [dict create]
set i 0
foreach {r n w} $strings {
    dict set x_bar $r [lmap x [lrange $xs $i [expr {$i + $n - 1}]] { tpl::ongrid [expr {$x + $shift}] }]
    incr i $n
}

set y_body_top [expr {$y_poly_top - 0.35}]
set y_head_top [expr {$y_body_top + 0.20}]
set ropt "m 1 nx 1 guard 0 bar 0 vias 0"
foreach {r n w} $strings {
    set k 0
    foreach x [dict get $x_bar $r] l [dict get $lengths $r] {
        tpl::resistor rsil x[string tolower $r]_$k $x [expr {$y_body_top - $l / 2.0}] \
            "w $w l $l $ropt"
        incr k
    }
}

# Series links: a string of bars in the order given, first head at the
# bottom; links alternate top and bottom. Returns both end heads.
proc string_links {xs ls} {
    set y_top $::y_head_top
    set y_bot [lmap l $ls { expr {$::y_body_top - $l - 0.20} }]
    set n [llength $xs]
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        if {$k % 2 == 0} {
            set y0 $y_top; set y1 $y_top
        } else {
            set y0 [lindex $y_bot $k]; set y1 [lindex $y_bot [expr {$k + 1}]]
        }
        tpl::rect m1 [expr {min($xa,$xb) - 0.23}] [expr {min($y0,$y1) - 0.13}] \
                     [expr {max($xa,$xb) + 0.23}] [expr {max($y0,$y1) + 0.13}]
    }
    set y_last [expr {$n % 2 ? $y_top : [lindex $y_bot end]}]
    return [list [lindex $xs 0] [lindex $y_bot 0] [lindex $xs end] $y_last]
}

# strings in series order: R4, R2 and R5 run right to left
set ends [dict create]
foreach r {R6 R1 R4 R7 R3 R2 R5} {
    set xs [dict get $x_bar $r]
    set ls [dict get $lengths $r]
    if {$r in {R4 R2 R5}} { set xs [lreverse $xs]; set ls [lreverse $ls] }
    dict set ends $r [string_links $xs $ls]
}

# ----------------------------------------------------------------------
# Supply ends of the strings
# ----------------------------------------------------------------------
# R5, R6 up to the VSS rail at 10.08; R3 up to the top VSS rail; R1,
# R2, R4 down to the VDD rail at 25.20, all over their own bar
set y_vss_low [lindex $y_rails_vss 0]
set y_vdd_top [lindex $y_rails_vdd 1]
foreach {r y_rail} [list R6 $y_vss_low R5 $y_vss_low R3 $height \
                         R1 $y_vdd_top R2 $y_vdd_top R4 $y_vdd_top] {
    lassign [dict get $ends $r] - - x y
    tpl::wire m1 $w_m1 $x $y $x $y_rail
}

# ----------------------------------------------------------------------
# Routing helpers
# ----------------------------------------------------------------------
# Metal2 from a terminal at (x, y_from) to a Metal3 track at y_track;
# via1 at the terminal unless it is on Metal2 already
proc to_track {x y_from y_track {via1 1}} {
    if {$via1} { tpl::via via1 $x $y_from }
    tpl::route m2 $::w_stub $x $y_from $x $y_track
    tpl::via via2 $x $y_track h
}

proc track {x0 x1 y} {
    tpl::route m3 $::w_m3 $x0 $y $x1 $y
}

# string end head: (x, y) of its first or last bar
proc head {r which} {
    lassign [dict get $::ends $r] xa ya xb yb
    return [expr {$which eq "first" ? [list $xa $ya] : [list $xb $yb]}]
}

# ----------------------------------------------------------------------
# Collector side: Metal3 tracks over the npn13G2 row
# ----------------------------------------------------------------------
# fc: Q9 and Q8 collectors, R4
lassign [head R4 first] x_r4 y_r4
foreach q {Q9 Q8} { to_track [x_cb $q] $y_c $y_fc }
to_track $x_r4 $y_r4 $y_fc
track [x_cb Q9] [x_cb Q8] $y_fc

# el: Q6 and Q5 emitters, Q7 collector
to_track [x_e Q6] $y_e_pad_top $y_el 0
to_track [x_e Q5] $y_e_pad_top $y_el 0
to_track [x_cb Q7] $y_c $y_el
track [x_e Q6] [x_e Q5] $y_el

# Y: Q4 and Q1 collectors, R1; Y_b: Q3 and Q2 collectors, R2
lassign [head R1 first] x_r1 y_r1
lassign [head R2 first] x_r2 y_r2
foreach q {Q4 Q1} { to_track [x_cb $q] $y_c $y_out }
foreach q {Q3 Q2} { to_track [x_cb $q] $y_c $y_out_b }
to_track $x_r1 $y_r1 $y_out
to_track $x_r2 $y_r2 $y_out_b
track [x_cb Q4] [x_cb Q1] $y_out
track [x_cb Q3] [x_cb Q2] $y_out_b

# eu2: Q4 and Q3 emitters, Q6 collector, R7; eu1 mirrored
foreach {qa qb} {Q4 Q3 Q1 Q2} {
    tpl::route m2 0.30 [dict get $x_q $qa] $y_npn [dict get $x_q $qb] $y_npn
}
foreach {q_lower q_upper end} {Q6 Q3 first Q5 Q1 last} {
    lassign [head R7 $end] x_r7 y_r7
    to_track [x_cb $q_lower] $y_c $y_eu
    to_track [x_e $q_upper] $y_e_pad_top $y_eu 0
    to_track $x_r7 $y_r7 $y_eu
    track [x_cb $q_lower] $x_r7 $y_eu
}

# bs_b: Q9 emitter up to R6; bs: Q8 emitter up to R5
foreach {q r} {Q9 R6 Q8 R5} {
    lassign [head $r first] x_r y_r
    to_track [x_e $q] $y_e_pad_top $y_eu 0
    to_track $x_r $y_r $y_eu
    track $x_r [x_e $q] $y_eu
}

# et: Q7 emitter to R3
lassign [head R3 first] x_r3 y_r3
to_track [x_e Q7] $y_e_pad_top $y_et 0
to_track $x_r3 $y_r3 $y_et
track [x_e Q7] $x_r3 $y_et

# ----------------------------------------------------------------------
# Base side
# ----------------------------------------------------------------------
# bs_b: Q9 emitter down to Q6 base on Metal1; bs mirrored
foreach {qe qb} {Q9 Q6 Q8 Q5} {
    tpl::route m2 $w_bus [x_e $qe] $y_e_pad_bot [x_e $qe] $y_bs_link
    tpl::via via1 [x_e $qe] $y_bs_link
    tpl::route m1 $w_m1 [x_e $qe] $y_bs_link [x_cb $qb] $y_bs_link
    tpl::route m1 $w_m1 [x_cb $qb] $y_bs_link [x_cb $qb] $y_b
}

# A: Q3 and Q1 bases; A_b: Q4 and Q2 bases; both tracks span Q4 to Q2
foreach q {Q3 Q1} { to_track [x_cb $q] $y_b $y_in }
foreach q {Q4 Q2} { to_track [x_cb $q] $y_b $y_in_b }
track [x_cb Q4] [x_cb Q2] $y_in
track [x_cb Q4] [x_cb Q2] $y_in_b

# B_b and B: Metal2 down from Q9 and Q8 bases
foreach q {Q9 Q8} {
    tpl::via via1 [x_cb $q] $y_b
    tpl::route m2 $w_bus [x_cb $q] $y_pin_b [x_cb $q] $y_b
}

# VBQ: Q7 base up to the Metal3 pin track, which enters from the left
tpl::via via1 [x_cb Q7] $y_b
tpl::route m2 $w_stub [x_cb Q7] $y_b [x_cb Q7] $y_vbq
tpl::via via2 [x_cb Q7] $y_vbq
tpl::route m3 $w_m3 [expr {$w_m3 / 2.0}] $y_vbq [x_cb Q7] $y_vbq

# ----------------------------------------------------------------------
# Rails joined inside the block
# ----------------------------------------------------------------------
# VSS: Metal2 straps at both sides; VDD: straps just inside them
set x_vss_strap 0.30
set x_vdd_strap 0.90
foreach x [list $x_vss_strap [expr {$width - $x_vss_strap}]] {
    foreach y [concat 0 $y_rails_vss] { tpl::via via1 $x $y }
    tpl::route m2 $w_strap $x 0 $x $height
}
foreach x [list $x_vdd_strap [expr {$width - $x_vdd_strap}]] {
    foreach y $y_rails_vdd { tpl::via via1 $x $y }
    tpl::route m2 $w_strap $x [lindex $y_rails_vdd 0] $x [lindex $y_rails_vdd 1]
}

# ----------------------------------------------------------------------
# ThickGateOx over the tapped VSS rail only
# ----------------------------------------------------------------------
# The hv tap segments need ThickGateOx; give it to the strip along the
# rail, ending on the block's sides: Magic finds no npn13G2 under
# ThickGateOx, and lvs then fails (review R17)
tpl::thick_ox 0 -$tpl::tgo_ext_um $width $tpl::tgo_ext_um

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
set x_pin_a [expr {$x_mid - 0.50}]
set x_pin_y [expr {[x_cb Q4] + 1.00}]
set x_pin_b [expr {$width - $x_pin_y}]
tpl::pin A    metal3 $x_pin_a [expr {$y_in - 0.15}]   [expr {$x_pin_a + 1.0}] [expr {$y_in + 0.15}]   input signal
tpl::pin A_b  metal3 $x_pin_a [expr {$y_in_b - 0.15}] [expr {$x_pin_a + 1.0}] [expr {$y_in_b + 0.15}] input signal
tpl::pin B    metal2 [expr {[x_cb Q8] - 0.12}] $y_pin_b [expr {[x_cb Q8] + 0.12}] [expr {$y_pin_b + 1.00}] input signal
tpl::pin B_b  metal2 [expr {[x_cb Q9] - 0.12}] $y_pin_b [expr {[x_cb Q9] + 0.12}] [expr {$y_pin_b + 1.00}] input signal
tpl::pin VBQ  metal3 0 [expr {$y_vbq - 0.15}] 1.00 [expr {$y_vbq + 0.15}] input signal
tpl::pin Y    metal3 $x_pin_y [expr {$y_out - 0.15}]   [expr {$x_pin_y + 1.0}] [expr {$y_out + 0.15}]   output signal
tpl::pin Y_b  metal3 [expr {$x_pin_b - 1.0}] [expr {$y_out_b - 0.15}] $x_pin_b [expr {$y_out_b + 0.15}] output signal
set y_vdd_pin [lindex $y_rails_vdd 0]
tpl::pin VDD  metal1 0 [expr {$y_vdd_pin - $rail_h}] $width [expr {$y_vdd_pin + $rail_h}] inout power
tpl::pin VSS  metal1 0 -$rail_h $width $rail_h inout ground
