#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# libtable.tcl -- delay and transition of one arc from a Liberty file
# ----------------------------------------------------------------------
# Usage: tclsh tcl/libtable.tcl LIB CELL RELATED OUTPUT TRANSITION_PS LOAD_FF...
#
# Prints a Markdown table: one row a load, with cell_rise, cell_fall,
# rise_transition and fall_transition in ps, interpolated inside the
# tables. The library's units must be ns and pF. Bad input ends with
# one line "libtable: ..." and exit status 1.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here char.tcl]

namespace eval libtable {}

proc libtable::fail {msg} {
    return -code error -errorcode LIBTABLE "libtable: $msg"
}

proc libtable::rows {lib_text cell related output transition_ps loads_ff} {
    set library [liberty::parse $lib_text]
    foreach {attribute want} {time_unit 1ns} {
        if {[liberty::attr $library $attribute] ne $want} {
            fail "$attribute is [liberty::attr $library $attribute], not $want"
        }
    }
    set unit [string tolower [join [liberty::attr $library capacitive_load_unit] ", "]]
    if {$unit ne "1, pf"} {
        fail "capacitive_load_unit is ($unit), not (1, pf)"
    }
    set lines [list \
        "| Load (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |" \
        "|---|---|---|---|---|"]
    foreach load $loads_ff {
        if {![string is double -strict $load]} {
            fail "load \"$load\" is not a number"
        }
        set row [list $load]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set value [liberty::lookup $library $cell $related $output $kind \
                [expr {$transition_ps / 1000.0}] [expr {$load / 1000.0}]]
            lappend row [format %.1f [expr {$value * 1000.0}]]
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc libtable::main {argv} {
    if {[llength $argv] < 6} {
        fail "usage: tclsh tcl/libtable.tcl LIB CELL RELATED OUTPUT TRANSITION_PS LOAD_FF..."
    }
    set loads [lassign $argv lib_path cell related output transition_ps]
    if {![string is double -strict $transition_ps]} {
        fail "transition \"$transition_ps\" is not a number"
    }
    if {[catch {open $lib_path} fh]} {
        fail "cannot read $lib_path"
    }
    set text [read $fh]
    close $fh
    puts [rows $text $cell $related $output $transition_ps $loads]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {libtable::main $argv} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code in {LIBTABLE LIBERTY CHAR}} {
            puts stderr [regsub {^(liberty|char): } $msg {libtable: \1: }]
        } else {
            puts stderr "libtable: internal error: [lindex [split $msg \n] 0]"
        }
        exit 1
    }
}
