# ----------------------------------------------------------------------
# nbl.tcl -- nBuLay gaps in and across rows, and their repair
# ----------------------------------------------------------------------
# Sourced by block/route.tcl (OpenROAD). Hazard: Magic writes nBuLay
# under each row cell's whole NWell, 0.77 um past the VDD rail, so two
# rows that share a VDD rail meet in one nBuLay band. NBL.b asks 1.5 um:
# a one-site (1.44 um) gap fails drc in one row or across the two rows.
# check_placement sees only the first kind. Lengths are in database
# units (_dbu) unless named _um.

namespace eval nbl {
    variable space_um   1.50   ;# NBL.b
}

# ----------------------------------------------------------------------
# Rows and cells
# ----------------------------------------------------------------------
# VDD rail heights: R0 rows on top, MX rows at the bottom
proc nbl::vdd_rails {block} {
    set rails_dbu {}
    foreach row [$block getRows] {
        set y_dbu [lindex [$row getOrigin] 1]
        set h_dbu [[$row getSite] getHeight]
        switch -- [$row getOrient] {
            R0      { lappend rails_dbu [expr {$y_dbu + $h_dbu}] }
            MX      { lappend rails_dbu $y_dbu }
            default { error "row [$row getName] has orientation [$row getOrient]; R0 or MX expected" }
        }
    }
    return [lsort -integer -unique $rails_dbu]
}

# movable row cell: CORE class, not fixed
proc nbl::movable {inst} {
    expr {[[$inst getMaster] getType] eq "CORE"
          && [$inst getPlacementStatus] ni {FIRM LOCKED COVER}}
}

# {xlo xhi inst}, by xlo, of instances whose box holds height y
# (block macros too: their nBuLay is taken as reaching their sides)
proc nbl::band {block y_dbu} {
    set ranges {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        if {[$box yMin] <= $y_dbu && $y_dbu <= [$box yMax]} {
            lappend ranges [list [$box xMin] [$box xMax] $inst]
        }
    }
    return [lsort -integer -index 0 $ranges]
}

# {xlo xhi inst}, by xlo, of instances whose box starts at height y
proc nbl::row {block y_dbu} {
    set ranges {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        if {[$box yMin] == $y_dbu} { lappend ranges [list [$box xMin] [$box xMax] $inst] }
    }
    return [lsort -integer -index 0 $ranges]
}

# ----------------------------------------------------------------------
# Gaps under NBL.b
# ----------------------------------------------------------------------
# gaps {y_dbu end_dbu start_dbu cells} of sorted ranges; cells border them
proc nbl::gaps_of {ranges y_dbu space_dbu} {
    set found {}
    set end_dbu ""
    set left {}
    foreach range $ranges {
        lassign $range xlo xhi inst
        if {$end_dbu ne "" && $xlo > $end_dbu && $xlo - $end_dbu < $space_dbu} {
            set cells [list $inst]
            foreach r $left { if {[lindex $r 1] == $end_dbu} { lappend cells [lindex $r 2] } }
            lappend found [list $y_dbu $end_dbu $xlo $cells]
        }
        if {$end_dbu eq "" || $xhi > $end_dbu} { set end_dbu $xhi }
        lappend left $range
    }
    return $found
}

proc nbl::space_dbu {block} {
    variable space_um
    return [expr {round($space_um * [$block getDbUnitsPerMicron])}]
}

# across rows: in the band of each VDD rail, over both rows
proc nbl::gaps {block} {
    set found {}
    foreach y_dbu [vdd_rails $block] {
        lappend found {*}[gaps_of [band $block $y_dbu] $y_dbu [space_dbu $block]]
    }
    return $found
}

# in one row, bridged or not by a cell of the other row (a notch then)
proc nbl::row_gaps {block} {
    set found {}
    foreach y_dbu [lsort -integer -unique [lmap r [$block getRows] {lindex [$r getOrigin] 1}]] {
        lappend found {*}[gaps_of [row $block $y_dbu] $y_dbu [space_dbu $block]]
    }
    return $found
}

proc nbl::count {block} {
    expr {[llength [gaps $block]] + [llength [row_gaps $block]]}
}

# ----------------------------------------------------------------------
# Repair: one cell a site or two at a time, bounded by count
# ----------------------------------------------------------------------
# legal: inside its row, overlapping no instance
proc nbl::legal {block inst x_dbu} {
    set box   [$inst getBBox]
    set w_dbu [expr {[$box xMax] - [$box xMin]}]
    set row   ""
    foreach r [$block getRows] {
        if {[lindex [$r getOrigin] 1] == [$box yMin]} { set row $r }
    }
    if {$row eq ""} { return 0 }
    set rbox [$row getBBox]
    if {$x_dbu < [$rbox xMin] || $x_dbu + $w_dbu > [$rbox xMax]} { return 0 }
    foreach other [$block getInsts] {
        if {$other eq $inst} { continue }
        set obox [$other getBBox]
        if {[$obox yMin] >= [$box yMax] || [$obox yMax] <= [$box yMin]} { continue }
        if {[$obox xMin] < $x_dbu + $w_dbu && $x_dbu < [$obox xMax]} { return 0 }
    }
    return 1
}

# A move is kept when it is legal and lowers the count of both kinds;
# else undone. Gaps in turn, until none is left or no move helps.
proc nbl::repair {block max_moves} {
    set site_dbu [[[lindex [$block getRows] 0] getSite] getWidth]
    set moves    0
    set score    [count $block]
    while {$score > 0} {
        if {$moves >= $max_moves} {
            error "$score nBuLay gaps left after $max_moves moves"
        }
        set moved 0
        foreach gap [concat [gaps $block] [row_gaps $block]] {
            foreach inst [lindex $gap 3] {
                if {![movable $inst]} { continue }
                set x_dbu [[$inst getBBox] xMin]
                set y_dbu [[$inst getBBox] yMin]
                foreach step {1 -1 2 -2} {
                    set x_new [expr {$x_dbu + $step * $site_dbu}]
                    if {![legal $block $inst $x_new]} { continue }
                    $inst setLocation $x_new $y_dbu
                    set new [count $block]
                    if {$new < $score} {
                        set score $new
                        set moved 1
                        break
                    }
                    $inst setLocation $x_dbu $y_dbu
                }
                if {$moved} { break }
            }
            if {$moved} { break }
        }
        if {!$moved} {
            lassign [lindex [concat [gaps $block] [row_gaps $block]] 0] y_dbu
            error "no one-cell move closes the nBuLay gap at y = [expr {double($y_dbu) / [$block getDbUnitsPerMicron]}] um"
        }
        incr moves
    }
    return $moves
}
