# ----------------------------------------------------------------------
# nbl.tcl -- nBuLay gaps across rows that share a VDD rail
# ----------------------------------------------------------------------
# Sourced by block/route.tcl (OpenROAD). Magic writes nBuLay under the
# whole NWell of every row cell, and the NWell reaches 0.77 um past the
# VDD rail, so the nBuLay of two rows that share a VDD rail meets in one
# band. NBL.b asks 1.5 um between nBuLay regions: a one-site (1.44 um)
# gap in that band fails drc, whether both cells lie in one row or one
# in each. check_placement sees only the first kind; these procedures
# find both and move cells by whole sites until none is left.

namespace eval nbl {
    variable space_um   1.50   ;# NBL.b, nBuLay space
}

# ----------------------------------------------------------------------
# Bands: the VDD rails' heights, each with the x-ranges of the cells
# that touch it
# ----------------------------------------------------------------------
# R0 rows carry VDD on top, MX rows at the bottom (the template's rails)
proc nbl::vdd_rails {block} {
    set rails {}
    foreach row [$block getRows] {
        set y  [lindex [$row getOrigin] 1]
        set h  [[$row getSite] getHeight]
        switch -- [$row getOrient] {
            R0      { lappend rails [expr {$y + $h}] }
            MX      { lappend rails $y }
            default { error "row [$row getName] has orientation [$row getOrient]; R0 or MX expected" }
        }
    }
    return [lsort -integer -unique $rails]
}

# x-ranges {xlo xhi inst} of the instances whose box holds height y
proc nbl::band {block y} {
    set ranges {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        if {[$box yMin] <= $y && $y <= [$box yMax]} {
            lappend ranges [list [$box xMin] [$box xMax] $inst]
        }
    }
    return [lsort -integer -index 0 $ranges]
}

# ----------------------------------------------------------------------
# Gaps under NBL.b: {y x_from x_to} in database units
# ----------------------------------------------------------------------
proc nbl::gaps {block} {
    variable space_um
    set space [expr {round($space_um * [$block getDbUnitsPerMicron])}]
    set found {}
    foreach y [vdd_rails $block] {
        set end ""
        foreach range [band $block $y] {
            lassign $range xlo xhi
            if {$end ne "" && $xlo > $end && $xlo - $end < $space} {
                lappend found [list $y $end $xlo]
            }
            if {$end eq "" || $xhi > $end} { set end $xhi }
        }
    }
    return $found
}

# gaps in one row between two cells, 0 < gap < space (the same rule)
proc nbl::row_gaps {block} {
    variable space_um
    set space [expr {round($space_um * [$block getDbUnitsPerMicron])}]
    set count 0
    foreach row [$block getRows] {
        set y [lindex [$row getOrigin] 1]
        set ranges {}
        foreach inst [$block getInsts] {
            if {[[$inst getBBox] yMin] == $y} {
                lappend ranges [list [[$inst getBBox] xMin] [[$inst getBBox] xMax]]
            }
        }
        set end ""
        foreach range [lsort -integer -index 0 $ranges] {
            lassign $range xlo xhi
            if {$end ne "" && $xlo > $end && $xlo - $end < $space} { incr count }
            set end $xhi
        }
    }
    return $count
}

# ----------------------------------------------------------------------
# Repair: move one cell a site or two at a time, bounded by count
# ----------------------------------------------------------------------
# A move is kept only when it stays in its row, overlaps nothing and
# lowers the number of gaps (both kinds); else it is undone.
proc nbl::legal {block inst x} {
    set box  [$inst getBBox]
    set w    [expr {[$box xMax] - [$box xMin]}]
    set ylo  [$box yMin]
    set row  ""
    foreach r [$block getRows] {
        if {[lindex [$r getOrigin] 1] == $ylo} { set row $r }
    }
    if {$row eq ""} { return 0 }
    set rbox [$row getBBox]
    if {$x < [$rbox xMin] || $x + $w > [$rbox xMax]} { return 0 }
    foreach other [$block getInsts] {
        if {$other eq $inst} { continue }
        set obox [$other getBBox]
        if {[$obox yMin] >= [$box yMax] || [$obox yMax] <= $ylo} { continue }
        if {[$obox xMin] < $x + $w && $x < [$obox xMax]} { return 0 }
    }
    return 1
}

proc nbl::repair {block max_moves} {
    set site  [[[lindex [$block getRows] 0] getSite] getWidth]
    set moves 0
    set score [expr {[llength [gaps $block]] + [row_gaps $block]}]
    while {$score > 0} {
        if {$moves >= $max_moves} {
            error "$score nBuLay gaps left after $max_moves moves"
        }
        lassign [lindex [gaps $block] 0] y end start
        if {$y eq ""} { error "[row_gaps $block] one-site gaps left inside rows" }
        set moved 0
        foreach range [band $block $y] {
            lassign $range xlo xhi inst
            if {$xhi != $end && $xlo != $start} { continue }
            foreach step {1 -1 2 -2} {
                set x [expr {$xlo + $step * $site}]
                if {![legal $block $inst $x]} { continue }
                set y0 [[$inst getBBox] yMin]
                $inst setLocation $x $y0
                set new [expr {[llength [gaps $block]] + [row_gaps $block]}]
                if {$new < $score} {
                    set score $new
                    set moved 1
                    break
                }
                $inst setLocation $xlo $y0
            }
            if {$moved} { break }
        }
        if {!$moved} {
            error "no one-cell move closes the nBuLay gap at y = [expr {double($y) / [$block getDbUnitsPerMicron]}] um"
        }
        incr moves
    }
    return $moves
}
