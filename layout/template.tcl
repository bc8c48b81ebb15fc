# ----------------------------------------------------------------------
# template.tcl -- fulldiff_hv row template and drawing procedures
# ----------------------------------------------------------------------
# Sourced by Magic (IHP SG13G2 tech file). All values in um, origin at
# the cell's lower-left corner, VSS rail centred on y = 0, VDD rail
# centred on y = row height. doc/template.md documents every value.

namespace eval tpl {

    # ------------------------------------------------------------------
    # Grid
    # ------------------------------------------------------------------
    variable track_x_um        0.48   ;# Metal2 (vertical) pitch, site unit
    variable track_y_um        0.42   ;# Metal1 (horizontal) pitch
    variable grid_um           0.005  ;# manufacturing grid

    # ------------------------------------------------------------------
    # Row
    # ------------------------------------------------------------------
    variable site_name         fulldiff_hv_site
    variable site_tracks       3      ;# site width in Metal2 tracks
    variable row_tracks        12     ;# row height in Metal1 tracks
    variable digibnd           1      ;# DigiBnd over every cell

    # ------------------------------------------------------------------
    # Rails and taps
    # ------------------------------------------------------------------
    variable rail_w_um         0.44   ;# Metal1 rail width, centred on edge
    variable tap_h_um          0.30   ;# tap Activ height, centred on edge
    variable tap_inset_um      0.30   ;# tap Activ to cell side (TGO.a 0.27)
    variable cont_encl_um      0.07   ;# Activ enclosure of Cont (Cnt.c)

    # ------------------------------------------------------------------
    # Device rows (heights of Activ edges)
    # ------------------------------------------------------------------
    variable nmos_y0_um        0.60   ;# nMOS Activ bottom (pSD.j1 0.40 + 0.03 + tap)
    variable nmos_wmax_um      1.00   ;# tallest nMOS finger
    variable gate_gap_um       0.80   ;# nMOS top to pMOS bottom (pSD.i1 + pSD.j1)
    variable pmos_wmax_um      2.00   ;# tallest pMOS finger

    # NWell edge: NW.d1 / NW.c1 are 0.31 inside DigiBnd, 0.62 without
    variable nw_space_um       0.31   ;# NWell to nMOS N+Activ
    variable nw_encl_um        0.31   ;# NWell around pMOS P+Activ
    variable nw_top_ext_um     0.77   ;# NWell above VDD centre (tap + NW.e1)

    # ------------------------------------------------------------------
    # ThickGateOx and Metal3 tracks
    # ------------------------------------------------------------------
    variable tgo_ext_um        0.43   ;# ThickGateOx past each rail centre (grow-min 0.86 of the tap)
    variable tgo_ext_block_um  0.435  ;# the same in a block of two rows or more
    variable m3_bias_tracks    {4 6 8} ;# Metal3 bias/clock tracks (Metal1 track index)

    # ------------------------------------------------------------------
    # Cell state
    # ------------------------------------------------------------------
    variable cell   ""
    variable width  0.0
    variable is_row 1
    variable tgo_box ""       ;# ThickGateOx region; empty: the whole cell
    variable kit_read 0       ;# sg13g2_pr.gds read into Magic
}

# ----------------------------------------------------------------------
# Derived values
# ----------------------------------------------------------------------
proc tpl::row_h {}    { variable row_tracks; variable track_y_um;  return [expr {$row_tracks * $track_y_um}] }
proc tpl::site_w {}   { variable site_tracks; variable track_x_um; return [expr {$site_tracks * $track_x_um}] }
proc tpl::nwell_y {}  {
    variable nmos_y0_um; variable nmos_wmax_um; variable nw_space_um
    return [expr {$nmos_y0_um + $nmos_wmax_um + $nw_space_um}]
}
proc tpl::pmos_y0 {}  {
    variable nmos_y0_um; variable nmos_wmax_um; variable gate_gap_um
    variable nw_encl_um
    set by_well [expr {[nwell_y] + $nw_encl_um}]
    set by_psd  [expr {$nmos_y0_um + $nmos_wmax_um + $gate_gap_um}]
    return [expr {max($by_well, $by_psd)}]
}
proc tpl::track_y {i} { variable track_y_um; return [expr {$i * $track_y_um}] }
proc tpl::track_x {i} { variable track_x_um; return [expr {($i + 0.5) * $track_x_um}] }

# snap a value to the manufacturing grid
proc tpl::ongrid {v} {
    variable grid_um
    return [expr {round($v / $grid_um) * $grid_um}]
}

# ----------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------
proc tpl::rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

# vertical or horizontal wire of width w between two points
proc tpl::wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1)}] [expr {$x0 + $h}] [expr {max($y0,$y1)}]
    } else {
        rect $layer [expr {min($x0,$x1)}] [expr {$y0 - $h}] [expr {max($x0,$x1)}] [expr {$y0 + $h}]
    }
}

# poly contact with its Metal1 pad, centred at a point
proc tpl::polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------
# Place a MOS from sg13g2::sg13_hv_{nmos,pmos} with the centre of its
# gate (poly over Activ) at (xc, yc). The generator draws no contacts or
# vias (the cells draw their own columns) and, for a pMOS, the template's
# NWell margin; params (w, l, nf) come after. Returns the gencell name.
proc tpl::mos {type inst xc yc params} {
    variable cell; variable nw_encl_um
    set opts "topc 0 botc 0 viasrc 0 viadrn 0 viagate 0"
    if {$type eq "sg13_hv_pmos"} { append opts " sub_surround $nw_encl_um" }
    set gname [magic::gencell_makecell sg13g2::$type {*}$opts {*}$params]
    # gate centre in the device cell's own coordinates
    load $gname
    select top cell
    set gate [expr {$type eq "sg13_hv_pmos" ? "hvpmos" : "hvnmos"}]
    select area $gate
    set bb [select bbox]
    select clear
    set gx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set gy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    load $cell
    box values 0 0 0 0
    getcell $gname child ${gx}um ${gy}um parent [ongrid $xc]um [ongrid $yc]um
    identify $inst
    select clear
    return $gname
}

# Place a resistor from sg13g2::{rsil,rppd} with the centre of its body
# at (xc, yc); orient 90 lays the body along x. Returns the gencell name.
proc tpl::resistor {type inst xc yc params {orient 0}} {
    set gname [magic::gencell_makecell sg13g2::$type {*}$params]
    return [place $gname $inst $xc $yc $orient]
}

# Place cell NAME with its origin at (xc, yc) as instance INST
proc tpl::place {name inst xc yc orient} {
    variable cell
    load $cell
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [ongrid $xc]um [ongrid $yc]um
    identify $inst
    select clear
    return $name
}

# Place a fixed cell of the kit's sg13g2_pr.gds with its origin at
# (xc, yc). The file is read once, after `gds readonly true`, so the GDS
# keeps the kit's layers; cells of the file that are not used are
# dropped again, so that no view of them is written: one kit cell (and
# its subcells) per layout.
proc tpl::kit_cell {name inst xc yc {orient 0}} {
    variable kit_read
    if {!$kit_read} {
        set before [cellname list allcells]
        gds readonly true
        gds rescale false
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
        gds readonly false
        set kit_read 1
        # keep the cell and its subcells; delete the rest, parents first
        set keep [list $name]
        for {set i 0} {$i < [llength $keep]} {incr i} {
            lappend keep {*}[cellname list children [lindex $keep $i]]
        }
        for {set pass 0} {$pass < 8} {incr pass} {
            set extra {}
            foreach c [cellname list allcells] {
                if {$c ni $before && $c ni $keep} { lappend extra $c }
            }
            if {$extra eq {}} break
            foreach c $extra { cellname delete $c }
        }
    }
    return [place $name $inst $xc $yc $orient]
}

# Source and drain columns (their x centres) of a device of nf fingers
# centred at xc: contact 0.16 and 0.11 to each gate, pitch l + 0.38
proc tpl::columns {xc l nf} {
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set out {}
    for {set i 0} {$i <= $nf} {incr i} { lappend out [expr {$x0 + $i * $pitch}] }
    return $out
}

# gate fingers of the same device as {x0 x1} pairs
proc tpl::fingers {xc l nf} {
    set out {}
    foreach xs [lrange [columns $xc $l $nf] 0 end-1] {
        set g0 [expr {$xs + 0.19}]
        lappend out [list $g0 [expr {$g0 + $l}]]
    }
    return $out
}

# poly from each finger's end (y_activ) to a gate bar from y_bar0 to
# y_bar1, and the bar from x_from to x_to
proc tpl::gate_bar {xc l nf y_activ y_bar0 y_bar1 x_from x_to} {
    foreach f [fingers $xc $l $nf] {
        lassign $f g0 g1
        rect poly $g0 [expr {min($y_activ, $y_bar0)}] $g1 [expr {max($y_activ, $y_bar1)}]
    }
    rect poly $x_from $y_bar0 $x_to $y_bar1
}

# wire with square ends, so that two wires meet without a notch
proc tpl::route {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] \
                [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# Metal1 strip of a source or drain column on to a rail
proc tpl::to_rail {x y_from y_rail} {
    wire m1 0.26 $x $y_from $x $y_rail
}

# ----------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------
# Start a cell `sites` sites wide; row = 1 for a row cell, 0 for a block
# whose height is `rows` row heights.
proc tpl::begin {name sites {row 1} {rows 1}} {
    variable cell; variable width; variable is_row; variable rows_high
    variable tgo_ext_um; variable tgo_ext_block_um
    set cell   $name
    set width  [expr {$sites * [site_w]}]
    set is_row $row
    set rows_high $rows
    # ThickGateOx hint 5 nm taller in a block of two rows or more: Magic
    # writes 5 nm steps of its own at some tap gaps of such a block (TGO.f)
    if {$rows > 1} { set tgo_ext_um $tgo_ext_block_um }
    cellname create $name
    load $name
    units microns
}

proc tpl::height {} {
    variable rows_high
    return [expr {$rows_high * [row_h]}]
}

# Rails with ptap1 under VSS and ntap1 under VDD, NWell over the pMOS half.
# Taps are centred on the rails and shared with the flipped row: draw one
# identical segment per site, so taps from above and below overlap exactly.
proc tpl::rails {} {
    variable width; variable rail_w_um; variable tap_h_um; variable tap_inset_um
    variable cont_encl_um; variable nw_top_ext_um
    set h  [height]
    set rw [expr {$rail_w_um / 2.0}]
    set th [expr {$tap_h_um / 2.0}]
    set ci [expr {$th - $cont_encl_um}]
    set sw [site_w]
    set n  [expr {int(round($width / $sw))}]
    # rails
    rect m1 0 -$rw $width $rw
    rect m1 0 [expr {$h - $rw}] $width [expr {$h + $rw}]
    # tap segments
    for {set i 0} {$i < $n} {incr i} {
        set x0 [expr {$i * $sw + $tap_inset_um}]
        set x1 [expr {($i + 1) * $sw - $tap_inset_um}]
        rect hvptap  $x0 -$th $x1 $th
        rect hvptapc [expr {$x0 + $cont_encl_um}] -$ci [expr {$x1 - $cont_encl_um}] $ci
        rect hvntap  $x0 [expr {$h - $th}] $x1 [expr {$h + $th}]
        rect hvntapc [expr {$x0 + $cont_encl_um}] [expr {$h - $ci}] [expr {$x1 - $cont_encl_um}] [expr {$h + $ci}]
    }
    # NWell from its fixed edge to past the VDD tap
    rect nwell 0 [nwell_y] $width [expr {$h + $nw_top_ext_um}]
}

# Block rails: one rail on every row boundary, VSS on even boundaries
# and VDD on odd ones, each with the row cells' tap segments and, on
# VDD, an NWell strip as wide as a row cell's above its VDD rail.
# Optional: rails over the first `sites` sites and `rows` rows only.
proc tpl::block_rails {{sites ""} {rows ""}} {
    variable width; variable rail_w_um; variable tap_h_um; variable tap_inset_um
    variable cont_encl_um; variable nw_top_ext_um; variable rows_high
    set rw [expr {$rail_w_um / 2.0}]
    set th [expr {$tap_h_um / 2.0}]
    set ci [expr {$th - $cont_encl_um}]
    set sw [site_w]
    if {$sites eq ""} {
        set n  [expr {int(round($width / $sw))}]
        set x1 $width
    } else {
        set n  $sites
        set x1 [expr {$sites * $sw}]
    }
    if {$rows eq ""} { set rows $rows_high }
    for {set r 0} {$r <= $rows} {incr r} {
        set y [expr {$r * [row_h]}]
        rect m1 0 [expr {$y - $rw}] $x1 [expr {$y + $rw}]
        if {$r % 2} {
            set tap hvntap
            rect nwell 0 [expr {$y - $nw_top_ext_um}] $x1 [expr {$y + $nw_top_ext_um}]
        } else {
            set tap hvptap
        }
        for {set i 0} {$i < $n} {incr i} {
            set x0 [expr {$i * $sw + $tap_inset_um}]
            set x1t [expr {($i + 1) * $sw - $tap_inset_um}]
            rect $tap $x0 [expr {$y - $th}] $x1t [expr {$y + $th}]
            rect ${tap}c [expr {$x0 + $cont_encl_um}] [expr {$y - $ci}] \
                         [expr {$x1t - $cont_encl_um}] [expr {$y + $ci}]
        }
    }
}

# Block rail pins: the lowest VSS rail and the lowest VDD rail; the
# block joins its other rails of each net inside. Optional: each pin
# from x = 0 to vdd_x1_um and vss_x1_um instead of the cell width.
proc tpl::block_rail_pins {{vdd_x1_um ""} {vss_x1_um ""}} {
    variable width; variable rail_w_um
    set rw [expr {$rail_w_um / 2.0}]
    set y  [row_h]
    if {$vdd_x1_um eq ""} { set vdd_x1_um $width }
    if {$vss_x1_um eq ""} { set vss_x1_um $width }
    pin VDD metal1 0 [expr {$y - $rw}] $vdd_x1_um [expr {$y + $rw}] inout power
    pin VSS metal1 0 -$rw $vss_x1_um $rw inout ground
}

# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------
# Via1 or Via2 centred at a point, with landing pads of least area
# (M2.d, M3.d 0.144 um2) on the metals above and below
proc tpl::via {name x y {pad_dir v}} {
    set lower [dict get {via1 m1 via2 m2} $name]
    set upper [dict get {via1 m2 via2 m3} $name]
    if {$pad_dir eq "v"} { set hx 0.15; set hy 0.25 } else { set hx 0.25; set hy 0.15 }
    rect $lower [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect $upper [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect $name  [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 up to Metal3 at one point
proc tpl::via_stack {x y {pad_dir v}} {
    via via1 $x $y $pad_dir
    via via2 $x $y $pad_dir
}

# Label a port on metal. dir: input output inout; use: signal power ground
proc tpl::pin {name layer x0 y0 x1 y1 dir use} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    label $name c $layer
    select area label
    port make
    port class $dir
    port use $use
    select clear
}

proc tpl::rail_pins {} {
    variable width; variable rail_w_um
    set h  [height]
    set rw [expr {$rail_w_um / 2.0}]
    pin VDD metal1 0 [expr {$h - $rw}] $width [expr {$h + $rw}] inout power
    pin VSS metal1 0 -$rw $width $rw inout ground
}

# ThickGateOx over a region of the cell only (a block holding devices
# that must stay thin, such as the npn13G2), instead of the whole cell
proc tpl::thick_ox {x0 y0 x1 y1} {
    variable tgo_box
    set tgo_box [list [ongrid $x0] [ongrid $y0] [ongrid $x1] [ongrid $y1]]
}

# Finish: abutment box, ThickGateOx over the whole cell (or over
# tgo_region, else the region given to tpl::thick_ox), DigiBnd, views
proc tpl::end {outdir {tgo_region ""}} {
    variable cell; variable width; variable tgo_ext_um; variable digibnd
    variable is_row; variable site_name; variable tgo_box
    set h [height]
    load $cell
    # abutment box (prBoundary, LEF SIZE)
    property FIXED_BBOX "0 0 $width $h"
    if {$tgo_region eq ""} { set tgo_region $tgo_box }
    if {$tgo_region eq ""} {
        # ThickGateOx covers the cell whole, past both rail centres
        property MASKHINTS_THKOX 0 -$tgo_ext_um $width [expr {$h + $tgo_ext_um}]
    } else {
        property MASKHINTS_THKOX {*}$tgo_region
    }
    if {$digibnd} {
        rect digisub 0 0 $width $h
    }
    if {$is_row} {
        property LEFclass  "CORE"
        property LEFsite   $site_name
        property LEFsymmetry "X Y"
    } else {
        property LEFclass  "BLOCK"
        property LEFsymmetry "X Y"
    }
    select top cell
    writeall force
    gds write $outdir/$cell.gds
    lef write $outdir/$cell.lef
}

