# ----------------------------------------------------------------------
# tail_study.tcl -- cml_xor2_hbt at other tail and follower currents
# ----------------------------------------------------------------------
# Usage: tclsh tcl/tail_study.tcl [-jobs N]   (make tail-study)

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval tail_study {
    variable cell      cml_xor2_hbt
    variable netlist   build/netlist/cml_xor2_hbt.spice
    variable out_dir   build/study
    variable config    signoff/fulldiff.toml
    variable report    build/study/tail_study.md
    # point, tail current (typical, mA), follower current (each, mA),
    # resistor length factors against the drawn cell
    variable points {
        tail_0p5   {tail_ma 0.52  follower_ma 0.3   scale {R1 1.8923  R2 1.8923  R3 2       R7 2}}
        tail_0p77  {tail_ma 0.77  follower_ma 0.3   scale {R1 1.2616  R2 1.2616  R3 1.33333 R7 1.33333}}
        drawn      {tail_ma 1.03  follower_ma 0.3   scale {}}
        follower   {tail_ma 1.03  follower_ma 0.15  scale {R4 2       R5 2       R6 2}}
    }
    variable corners {typ_3p3V_25C slow_3p0V_125C}
}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------
proc tail_study::fail {msg} {
    return -code error -errorcode TAIL_STUDY "tail_study: $msg"
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
# Each resistor of SCALE (name and factor) with its l= multiplied; a
# name that is not an X line of the netlist, or has no l=, fails
proc tail_study::scale_lengths {text scale} {
    set lines [split $text \n]
    dict for {name factor} $scale {
        if {![string is double -strict $factor] || $factor <= 0} {
            fail "factor \"$factor\" of $name is not a positive number"
        }
        set found 0
        set index 0
        foreach line $lines {
            if {[regexp -nocase "^X${name}\\s" $line]} {
                if {![regexp {^(.*\sl=)([0-9.eE+-]+)(\s.*|)$} $line -> head value tail]} {
                    fail "X$name has no l= value"
                }
                if {![string is double -strict $value]} {
                    fail "X$name has l=$value, not a number"
                }
                set length [format %.6g [expr {$value * $factor}]]
                lset lines $index "$head$length$tail"
                incr found
            }
            incr index
        }
        if {$found != 1} {
            fail "the netlist has $found lines of X$name, not 1"
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------
# Rows of signoff's spec/table.md: dict of row text and status
proc tail_study::read_table {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![string match |* $line] || [string match {| Row*} $line]
            || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "table line \"$line\" has [llength $cells] cells, not 8"
        }
        dict set rows [lindex $cells 0] [lindex $cells 7]
    }
    if {[dict size $rows] == 0} {
        fail "the table holds no row"
    }
    return $rows
}

# Gating rows (not stretch) whose status is not met, with the status
proc tail_study::missed {rows} {
    set names {}
    dict for {row status} $rows {
        if {[string match *stretch* $status]} { continue }
        if {![string match met* $status]} { lappend names "$row ($status)" }
    }
    return $names
}

# One figure of a run log, as the benches print it
proc tail_study::figure {log name} {
    set figures [bench::read_figures $log]
    if {![dict exists $figures $name]} {
        fail "no number for $name in the run log"
    }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
proc tail_study::main {argv} {
    variable cell; variable netlist; variable out_dir; variable config
    variable report; variable points; variable corners
    set jobs ""
    if {[lindex $argv 0] eq "-jobs" && [llength $argv] == 2} {
        set jobs [lindex $argv 1]
    } elseif {[llength $argv]} {
        fail "usage: tclsh tcl/tail_study.tcl \[-jobs N\]"
    }
    set base [bench::read_file $netlist]
    set lines {}
    dict for {point data} $points {
        set dir [file join $out_dir $point]
        file delete -force $dir
        file mkdir $dir
        set path [file join $dir $cell.spice]
        set fh [open $path w]
        puts -nonewline $fh [scale_lengths $base [dict get $data scale]]
        close $fh
        set command [list signoff sim $config $cell --schematic \
            -D hbt_netlist=$path --out [file join $dir sim]]
        if {$jobs ne ""} { lappend command -j $jobs }
        puts "tail_study: $point"
        # a run that failed leaves its row "not measured" in the table,
        # which the report lists as missed; no table at all fails
        catch {exec {*}$command 2>@1}
        set rows [read_table [bench::read_file [file join $dir sim spec table.md]]]
        set row [list $point [dict get $data tail_ma] [dict get $data follower_ma]]
        foreach corner $corners {
            set log [bench::read_file [file join $dir sim spec $cell ${corner}_cl_10f run.log]]
            set energy_fj [figure $log energy_fj]
            set delay_ps  [figure $log delay_ps_max]
            lappend row [format %.0f $energy_fj] [format %.1f $delay_ps] \
                [format %.0f [expr {$energy_fj * $delay_ps / 1000.0}]]
        }
        set missed [missed $rows]
        lappend row [expr {[llength $missed] ? [join $missed "; "] : "none"}]
        lappend lines "| [join $row { | }] |"
    }
    set text "# cml_xor2_hbt tail study\n\n"
    append text "Written by tcl/tail_study.tcl (make tail-study) from signoff sim on\n"
    append text "schematic netlists; energy per 2.5 ns and worst delay at 10 fF; the\n"
    append text "energy-delay product in fJ x ns.\n\n"
    append text "| Point | Tail (mA) | Follower (mA) | Energy typ | Delay typ | EDP typ | Energy slow | Delay slow | EDP slow | Rows missed |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    append text "[join $lines \n]\n"
    set fh [open $report w]
    puts -nonewline $fh $text
    close $fh
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tail_study::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
