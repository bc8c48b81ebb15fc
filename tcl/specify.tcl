#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# specify.tcl -- Verilog specify delays from a Liberty file
# ----------------------------------------------------------------------
# Usage: tclsh tcl/specify.tcl LIB VERILOG_IN VERILOG_OUT
#
# Writes VERILOG_IN to VERILOG_OUT with its specify block, between the
# marker lines "// specify: from ..." and "// specify: end", made from
# the cell's tables in LIB (before endmodule where there is none). Each
# path delay is the table's value at the point below, interpolated;
# the module's name is the cell's. Bad input ends with one line
# "specify: ..." and exit status 1.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here char.tcl]

namespace eval specify {
    # the point of every path delay: input transition and load
    variable transition_ns  0.1
    variable load_pf        0.01
    variable begin_pattern  {^\s*// specify: from }
    variable end_pattern    {^\s*// specify: end\s*$}
}

proc specify::fail {msg} {
    return -code error -errorcode SPECIFY "specify: $msg"
}

# Path lines of CELL in the parsed library: "(A => Y) = (rise, fall);"
proc specify::paths {library cell} {
    variable transition_ns; variable load_pf
    set node [liberty::group $library cell $cell]
    set lines {}
    foreach pin [liberty::groups $node pin] {
        foreach timing [liberty::groups $pin timing] {
            set related [liberty::attr $timing related_pin]
            set sense   [liberty::attr $timing timing_sense]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                lassign [liberty::table [liberty::group $timing $kind]] xs ys rows
                lappend delays [format %.3f \
                    [char::interpolate $xs $ys $rows $transition_ns $load_pf]]
            }
            set arrow [expr {$sense eq "non_unate" ? "*>" : "=>"}]
            lappend lines "        ($related $arrow [dict get $pin name]) = ([join $delays {, }]);"
        }
    }
    if {![llength $lines]} {
        fail "cell $cell has no timing group in the library"
    }
    return $lines
}

# The Verilog text with its specify block made anew
proc specify::rewrite {verilog lib_text lib_name} {
    variable transition_ns; variable load_pf
    variable begin_pattern; variable end_pattern
    if {![regexp -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_]*)} $verilog -> cell]} {
        fail "the Verilog holds no module"
    }
    set library [liberty::parse $lib_text]
    set block [list \
        "    // specify: from $lib_name by 'make verilog' (tcl/specify.tcl), at" \
        [format "    // %g ns input transition and %g pF; do not edit to the end marker" \
            $transition_ns $load_pf] \
        "    specify" {*}[paths $library $cell] "    endspecify" \
        "    // specify: end"]

    set lines [split $verilog \n]
    set begin [lsearch -regexp $lines $begin_pattern]
    set end   [lsearch -regexp $lines $end_pattern]
    if {$begin >= 0} {
        if {$end < $begin} {
            fail "the specify block of $cell has no end marker after its start"
        }
        set lines [lreplace $lines $begin $end {*}$block]
    } else {
        set at [lsearch -regexp $lines {^\s*endmodule\M}]
        if {$at < 0} {
            fail "the Verilog of $cell has no endmodule"
        }
        set lines [linsert $lines $at "" {*}$block]
    }
    return [join $lines \n]
}

proc specify::read {path} {
    if {[catch {open $path} fh]} {
        fail "cannot read $path"
    }
    set text [::read $fh]
    close $fh
    return $text
}

proc specify::main {argv} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh tcl/specify.tcl LIB VERILOG_IN VERILOG_OUT"
    }
    lassign $argv lib_path in_path out_path
    set text [rewrite [read $in_path] [read $lib_path] $lib_path]
    file mkdir [file dirname $out_path]
    set fh [open $out_path.part w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $out_path.part $out_path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code in {SPECIFY LIBERTY CHAR}} {
            puts stderr [regsub {^(liberty|char): } $msg {specify: \1: }]
        } else {
            puts stderr "specify: internal error: [lindex [split $msg \n] 0]"
        }
        exit 1
    }
}
