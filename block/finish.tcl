# ----------------------------------------------------------------------
# finish.tcl -- routed-block gates: router violations, open nets
# ----------------------------------------------------------------------
# Sourced by block/route.tcl (OpenROAD). The violation count needs no
# OpenROAD and is tested in plain tclsh; open_nets reads the database.

namespace eval finish {}

# ----------------------------------------------------------------------
# Detailed-router violations
# ----------------------------------------------------------------------
# violations listed in a report of detailed_route -output_drc
proc finish::listed {path} {
    if {![file isfile $path]} { error "the detailed router wrote no $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [regexp -all -line {^violation type:} $text]
}

# the router's own count and its report must agree; either above zero fails
proc finish::violations {path router_count} {
    if {![string is integer -strict $router_count] || $router_count < 0} {
        error "the detailed router gave no violation count ($router_count)"
    }
    set listed [listed $path]
    if {$listed != $router_count} {
        error "the detailed router counts $router_count violations, and $path lists $listed"
    }
    if {$listed > 0} {
        error "$listed violations left by the detailed router, listed in $path"
    }
    return 0
}

# ----------------------------------------------------------------------
# Open nets
# ----------------------------------------------------------------------
# a signal net of two or more pins with no wire, a supply net with none
proc finish::open_nets {block} {
    set open {}
    foreach net [$block getNets] {
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {[$net isSpecial]} {
            if {[llength [$net getSWires]] == 0} { lappend open [$net getName] }
        } elseif {$pins > 1 && [$net getWire] eq "NULL"} {
            lappend open [$net getName]
        }
    }
    return [lsort $open]
}
