# ----------------------------------------------------------------------
# breakdown.tcl -- npn13G2 breakdown report of cml_xor2_hbt
# ----------------------------------------------------------------------

package provide breakdown 1.0

namespace eval breakdown {
    variable cell        cml_xor2_hbt
    variable bias_cell   bias_hbt
    variable deck_path   bench/cml_xor2_hbt.sp
    variable report_path reports/hbt_vce.md
    variable rows        {cml_xor2_hbt_vce_cold cml_xor2_hbt_vce_hot}
    variable cl          5f
    variable usage       "usage: fulldiff breakdown \[-jobs N\] \[-schematic\] \[-out FILE\]"
    # figure kinds: bench name, limit, gating
    variable kinds {
        vce          {figure vce_max_v          limit_v 1.4  gates 1  title Vce}
        vbe_reverse  {figure vbe_reverse_max_v  limit_v 1.0  gates 1  title {reverse VBE}}
        vbc_forward  {figure vbc_forward_max_v  limit_v 0.3  gates 0  title {forward VBC}}
    }
    # devices and roles, as bench/cml_xor2_hbt.sp names them
    variable devices {
        q1 {upper quad}  q2 {upper quad}  q3 {upper quad}  q4 {upper quad}
        q5 {lower pair}  q6 {lower pair}
        q7 tail
        q8 {B follower}  q9 {B follower}
    }
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------
proc breakdown::fail {msg} {
    return -code error -errorcode BREAKDOWN "breakdown: $msg"
}

# ----------------------------------------------------------------------
# Limits: the cold and hot rows
# ----------------------------------------------------------------------
# rows NAMES: vdd, temp, in_lo
proc breakdown::read_rows {text names} {
    variable number_pattern
    set specs {}
    set in_spec 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$in_spec} { lappend specs $current }
            set in_spec [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {!$in_spec} { continue }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^at\s*=} $line]} {
            if {![regexp {^at\s*=\s*(\{.*\})\s*(#.*)?$} $line -> at]} {
                dict set current at_error $line
            } else {
                dict set current at $at
            }
        }
    }
    if {$in_spec} { lappend specs $current }

    set rows [dict create]
    foreach name $names {
        set found [lmap spec $specs {
            if {![dict exists $spec name] || [dict get $spec name] ne $name} { continue }
            set spec
        }]
        if {![llength $found]} {
            fail "the limits have no row $name"
        }
        if {[llength $found] > 1} {
            fail "the limits give the row $name [llength $found] times"
        }
        set spec [lindex $found 0]
        if {[dict exists $spec at_error]} {
            fail "row $name: \"[dict get $spec at_error]\" is not an inline table"
        }
        if {![dict exists $spec at]} {
            fail "row $name has no at table"
        }
        set at [inline_table [dict get $spec at] "row $name"]
        foreach key {vdd temp} {
            if {![dict exists $at $key]} {
                fail "row $name gives no $key in its at table"
            }
            if {![regexp $number_pattern [dict get $at $key]]} {
                fail "row $name: $key \"[dict get $at $key]\" is not one number"
            }
        }
        if {![dict exists $at in_lo] || ![llength [dict get $at in_lo]]} {
            fail "row $name gives no in_lo in its at table"
        }
        foreach value [dict get $at in_lo] {
            if {![regexp $number_pattern $value]} {
                fail "row $name: in_lo \"$value\" is not a number"
            }
        }
        dict set rows $name [dict create vdd [dict get $at vdd] \
            temp [dict get $at temp] in_lo [dict get $at in_lo]]
    }
    return $rows
}

# TOML inline table as a dict
proc breakdown::inline_table {text where} {
    set body [string trim $text]
    if {[string index $body 0] ne "\{" || [string index $body end] ne "\}"} {
        fail "$where: \"$text\" is not an inline table"
    }
    set body [string trim [string range $body 1 end-1]]
    set table [dict create]
    set pattern {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*("[^"]*"|\[[^\]]*\]|[^,\s]+)\s*(?:,\s*|$)}
    # one key a pass
    set limit [string length $body]
    for {set pass 0} {$body ne "" && $pass <= $limit} {incr pass} {
        if {![regexp $pattern $body match key value]} {
            fail "$where: cannot read \"$body\" of its at table"
        }
        set body [string range $body [string length $match] end]
        if {[string index $value 0] eq "\["} {
            set items {}
            foreach item [split [string range $value 1 end-1] ,] {
                set item [string trim $item]
                if {$item eq ""} { continue }
                lappend items [unquote $item]
            }
            set value $items
        } else {
            set value [unquote $value]
        }
        dict set table $key $value
    }
    if {$body ne ""} {
        fail "$where: cannot read \"$body\" of its at table"
    }
    return $table
}

proc breakdown::unquote {value} {
    if {[regexp {^"([^"]*)"$} $value -> inner]} { return $inner }
    return $value
}

# in_lo of every row, once
proc breakdown::in_lo_values {rows} {
    set values {}
    dict for {name row} $rows {
        foreach value [dict get $row in_lo] {
            if {$value ni $values} { lappend values $value }
        }
    }
    return $values
}

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
# each corner, then at each row
proc breakdown::conditions {corners rows} {
    set conditions {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        lappend conditions [dict merge $corner \
            [dict create corner $corner_name row ""]]
        dict for {row at} $rows {
            set vdd  [dict get $at vdd]
            set temp [dict get $at temp]
            lappend conditions [dict merge $corner [dict create \
                name [condition_name $corner_name $vdd $temp] \
                vdd $vdd temp $temp corner $corner_name row $row]]
        }
    }
    set names {}
    foreach condition $conditions {
        set name [dict get $condition name]
        if {$name in $names} {
            fail "two conditions are both named $name"
        }
        lappend names $name
    }
    return $conditions
}

# typ at 3.6 V, -40 C: typ_3p6V_m40C
proc breakdown::condition_name {corner_name vdd temp} {
    set prefix [lindex [split $corner_name _] 0]
    return "${prefix}_[string map {. p - m} $vdd]V_[string map {. p - m} $temp]C"
}

# model sections, each once
proc breakdown::model_sections {condition} {
    set sections {}
    foreach line [char::model_lines $condition ""] {
        set section [lindex $line end]
        if {$section ni $sections} { lappend sections $section }
    }
    return $sections
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
# one run's deck
proc breakdown::run_deck {deck_text condition in_lo models netlist_names} {
    variable cl
    set text [bench::set_params $deck_text [dict create \
        vdd [dict get $condition vdd] cl $cl in_lo $in_lo]]
    set head [list "* written by fulldiff breakdown: [dict get $condition name], in_lo $in_lo"]
    lappend head {*}$models ".temp [dict get $condition temp]"
    foreach name $netlist_names {
        lappend head ".include $name"
    }
    set lines [split $text \n]
    return [join [linsert $lines 1 {*}$head] \n]
}

# figures every run prints
proc breakdown::expected_figures {} {
    variable kinds; variable devices
    set names {}
    dict for {kind info} $kinds {
        foreach device [dict keys $devices] {
            lappend names [dict get $info figure]_$device
        }
    }
    dict for {kind info} $kinds {
        lappend names [dict get $info figure]
    }
    return $names
}

# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------
# largest over the in_lo runs
proc breakdown::pick {results conditions in_los} {
    variable kinds; variable devices
    set picks [dict create]
    foreach condition $conditions {
        if {![dict exists $results $condition]} {
            fail "no result at condition $condition"
        }
        foreach in_lo $in_los {
            if {![dict exists $results $condition $in_lo]} {
                fail "condition $condition has no run at in_lo $in_lo"
            }
            set figures [dict get $results $condition $in_lo]
            set where "condition $condition, in_lo $in_lo"
            dict for {kind info} $kinds {
                set name [dict get $info figure]
                set largest ""
                foreach device [dict keys $devices] {
                    set value [figure $figures ${name}_$device $where]
                    if {$largest eq "" || $value > $largest} { set largest $value }
                    if {![dict exists $picks $kind $device $condition]
                        || $value > [lindex [dict get $picks $kind $device $condition] 0]} {
                        dict set picks $kind $device $condition [list $value $in_lo]
                    }
                }
                # Check the bench's worst: a device outside Q1 to Q9
                # would show only there.
                set worst [figure $figures $name $where]
                if {abs($worst - $largest) > 1e-9 + 1e-6 * abs($worst)} {
                    fail "$where: $name is $worst, but the largest of Q1 to Q9 is $largest"
                }
            }
        }
    }
    return $picks
}

# one figure, a plain number
proc breakdown::figure {figures name where} {
    variable number_pattern
    if {![dict exists $figures $name]} {
        fail "$where: no figure $name"
    }
    set value [dict get $figures $name]
    if {![regexp $number_pattern $value]} {
        fail "$where: $name is \"$value\", not a number"
    }
    return $value
}

# worst over devices and conditions
proc breakdown::worst {picks kind conditions} {
    variable devices
    set worst {}
    foreach device [dict keys $devices] {
        foreach condition $conditions {
            lassign [dict get $picks $kind $device $condition] value in_lo
            if {![llength $worst] || $value > [lindex $worst 0]} {
                set worst [list $value $device $condition $in_lo]
            }
        }
    }
    return $worst
}

proc breakdown::is_over {kind value} {
    variable kinds
    return [expr {$value > [dict get $kinds $kind limit_v]}]
}

proc breakdown::over_count {picks kind conditions} {
    variable devices
    set count 0
    foreach device [dict keys $devices] {
        foreach condition $conditions {
            incr count [is_over $kind [lindex [dict get $picks $kind $device $condition] 0]]
        }
    }
    return $count
}

# breach lines, gating kinds
proc breakdown::breaches {picks conditions} {
    variable kinds; variable devices
    set lines {}
    set total [expr {[dict size $devices] * [llength $conditions]}]
    dict for {kind info} $kinds {
        if {![dict get $info gates]} { continue }
        set count [over_count $picks $kind $conditions]
        if {!$count} { continue }
        lassign [worst $picks $kind $conditions] value device condition in_lo
        lappend lines [format "%s over %s V in %d of %d values, worst %s V on %s at %s, in_lo %s" \
            [dict get $info title] [dict get $info limit_v] $count $total \
            [format_value $kind $value] [string toupper $device] $condition $in_lo]
    }
    return $lines
}

# ----------------------------------------------------------------------
# Formats
# ----------------------------------------------------------------------
# Print a value just past its limit with more decimals: 1.4004 would
# read 1.400.
proc breakdown::format_value {kind value} {
    variable kinds
    set limit [dict get $kinds $kind limit_v]
    set digits 3
    while {$digits < 6 && $value > $limit && [format %.${digits}f $value] <= $limit} {
        incr digits
    }
    return [format %.${digits}f $value]
}

# value, mark, in_lo
proc breakdown::entry {kind value in_lo} {
    set text [format_value $kind $value]
    if {[is_over $kind $value]} { append text " over" }
    return "$text ($in_lo)"
}

proc breakdown::capital {text} {
    return [string toupper [string index $text 0]][string range $text 1 end]
}

proc breakdown::count_word {count} {
    set words {zero one two three four five six seven eight nine ten}
    if {$count <= 10} { return [lindex $words $count] }
    return $count
}

# words into lines
proc breakdown::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} { lappend lines $line }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
# markdown of the picks
proc breakdown::report {info conditions in_los picks} {
    variable kinds; variable devices; variable cell; variable bias_cell
    variable rows
    set names  [lmap condition $conditions {dict get $condition name}]
    set total  [expr {[dict size $devices] * [llength $names]}]
    set paths  [join [lmap path [dict get $info netlists] {string cat `$path`}] " and "]
    set in_lo_text [join $in_los " and "]
    set load   [regsub {^([0-9.]+)f$} [dict get $info cl] {\1 fF}]
    set commit "commit [dict get $info commit]"
    if {[dict get $info changed]} { append commit " with uncommitted changes" }

    set out {}
    if {[dict get $info netlist_kind] eq "schematic"} {
        lappend out "# $cell npn13G2 breakdown, schematic netlists" ""
        set netlist_text "on the schematic netlists $paths, which xschem\
            writes: not extracted, without the layout's parasitics"
    } else {
        lappend out "# $cell npn13G2 breakdown" ""
        set netlist_text "on the extracted netlists $paths, which `signoff\
            extract` writes and every sign-off check simulates"
    }
    lappend out [wrap "Largest Vce, reverse VBE and forward VBC of every\
        npn13G2 of `$cell`, biased by `$bias_cell`, $netlist_text. Written\
        by `[dict get $info command]` from the sources at $commit. Bench\
        `[dict get $info deck]` with $load on each output and the inputs\
        high at VDD and low at in_lo x VDD for in_lo $in_lo_text, one ngspice run\
        each; each value below is the larger of the two runs, with its\
        in_lo in brackets. Limits: the kit's BVCEO is 1.4 V minimum and\
        1.6 V typical, and the specification's Vce rows hold 1.4 V; its\
        BVEBO is 1.0 V, which the reverse VBE rows hold; forward VBC of\
        0.3 V is a printed stretch row (`cml_xor2_hbt_vbc`) and gates\
        nothing. A value past its limit is marked \"over\"." 76] ""

    # 1. conditions
    lappend out "## 1. Conditions" ""
    lappend out [wrap "The bench runs at [count_word [llength $names]]\
        conditions: each corner of the locked limits, and each corner's\
        process and model sections at the supply and temperature of the rows\
        [join [lmap row $rows {string cat `$row`}] " and "]. The table lists\
        them." 76] ""
    lappend out "| Condition | Process | Model sections | VDD (V) | Temperature (C) | From |" \
                "|---|---|---|---:|---:|---|"
    foreach condition $conditions {
        set from "corner [dict get $condition corner]"
        if {[dict get $condition row] ne ""} {
            append from ", row [dict get $condition row]"
        }
        lappend out "| [dict get $condition name] | [dict get $condition process]\
            | [join [model_sections $condition] {, }] | [dict get $condition vdd]\
            | [dict get $condition temp] | $from |"
    }
    lappend out ""

    # 2 to 4. one table a kind
    set definitions {
        vce          {the largest V(c) - V(e)}
        vbe_reverse  {the largest V(e) - V(b)}
        vbc_forward  {the largest V(b) - V(c)}
    }
    set section 2
    dict for {kind info} $kinds {
        set limit [dict get $info limit_v]
        set gate [expr {[dict get $info gates]
            ? "the limit is $limit V" : "the bound of $limit V is printed and gates nothing"}]
        lappend out "## $section. [capital [dict get $info title]]" ""
        lappend out [wrap "The table gives [dict get $definitions $kind] of\
            each npn13G2 over the whole transient, in V, at each condition;\
            $gate." 76] ""
        lappend out "| Device | Role | [join $names { | }] |" \
            "|---|---|[string repeat ---:| [llength $names]]"
        dict for {device role} $devices {
            set entries [lmap name $names {
                entry $kind {*}[dict get $picks $kind $device $name]
            }]
            lappend out "| [string toupper $device] | $role | [join $entries { | }] |"
        }
        lappend out ""
        incr section
    }

    # 5. worst
    lappend out "## $section. Worst values" ""
    lappend out [wrap "The table gives the worst value of each figure over\
        every device and condition, where it occurred, and how many of the\
        $total values of its table are past the limit. A Vce or reverse VBE\
        past its limit ends the command with a non-zero exit status once\
        this report is written; forward VBC is printed only." 76] ""
    lappend out "| Figure | Limit (V) | Worst (V) | Device | Condition | in_lo | Values over |" \
                "|---|---:|---:|---|---|---:|---:|"
    dict for {kind info} $kinds {
        lassign [worst $picks $kind $names] value device condition in_lo
        lappend out "| [capital [dict get $info title]] | [dict get $info limit_v]\
            | [format_value $kind $value] | [string toupper $device]\
            ([dict get $devices $device]) | $condition | $in_lo\
            | [over_count $picks $kind $names] of $total |"
    }
    return "[join $out \n]\n"
}

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
# tracked files changed
proc breakdown::changed_files {porcelain} {
    return [lsearch -all -inline -not -regexp [split $porcelain \n] {^(\?\?.*|\s*)$}]
}

# commit and changed flag
proc breakdown::source_commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        fail "git cannot name the commit of the sources: [lindex [split $commit \n] 0]"
    }
    if {[catch {exec git -C $root status --porcelain 2>@1} porcelain]} {
        fail "git status failed: [lindex [split $porcelain \n] 0]"
    }
    return [list [string trim $commit] [expr {[llength [changed_files $porcelain]] > 0}]]
}

# ----------------------------------------------------------------------
# breakdown [-jobs N] [-schematic] [-out FILE]
# ----------------------------------------------------------------------
proc breakdown::command {args} {
    variable usage; variable cell; variable bias_cell; variable deck_path
    variable report_path; variable rows; variable cl
    set command [join [concat {fulldiff breakdown} $args]]
    set jobs ""
    set schematic 0
    set out ""
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            -jobs {
                if {![llength $args]} { fulldiff::fail $usage }
                set args [lassign $args jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    fulldiff::fail "-jobs takes a whole number of at least 1, not \"$jobs\""
                }
            }
            -schematic { set schematic 1 }
            -out {
                if {![llength $args]} { fulldiff::fail $usage }
                set args [lassign $args out]
            }
            default {
                fulldiff::fail "unknown argument '$word'; $usage"
            }
        }
    }
    set root  $fulldiff::root
    set build $fulldiff::build
    if {$out eq ""} {
        set out [file join $root $report_path]
    } else {
        set out [file normalize $out]
    }
    set kit_dir [fulldiff::setup_env]
    fulldiff::need_tool ngspice
    fulldiff::need_tool git
    if {!$schematic} { fulldiff::need_tool signoff }
    if {$jobs eq ""} { set jobs [fulldiff::core_count] }
    set started [clock milliseconds]

    # limits: corners, rows, conditions
    set limits     [bench::read_file [file join $root signoff fulldiff.limits.toml]]
    set corners    [char::read_corners $limits]
    set row_at     [read_rows $limits $rows]
    set conditions [conditions $corners $row_at]
    set names      [lmap condition $conditions {dict get $condition name}]
    set in_los     [in_lo_values $row_at]
    lassign [source_commit $root] commit changed

    # netlists
    set files [dict create .spiceinit \
        [bench::read_file [file join $kit_dir libs.tech ngspice .spiceinit]]]
    set netlists {}
    foreach name [list $cell $bias_cell] {
        if {$schematic} {
            set path [file join $build netlist $name.spice]
            if {![file isfile $path]} { fulldiff::cmd_netlist $name }
            set text [bench::read_file $path]
        } else {
            set text [fulldiff::extract $name]
            set path [file join $root build extracted $name.spice]
        }
        if {![regexp -line -nocase [format {^\s*\.subckt\s+%s(\s|$)} $name] $text]} {
            fail "[fulldiff::relative $path] has no .subckt $name"
        }
        dict set files $name.spice $text
        lappend netlists [fulldiff::relative $path]
    }

    # runs: one a condition and in_lo
    set deck_text  [bench::read_file [file join $root $deck_path]]
    set models_dir [file join $kit_dir libs.tech ngspice models]
    set run_root   [file join $build run breakdown]
    file delete -force $run_root
    set jobs_list {}
    set keys {}
    foreach condition $conditions {
        set models [char::model_lines $condition $models_dir]
        foreach in_lo $in_los {
            set deck [run_deck $deck_text $condition $in_lo $models \
                [list $cell.spice $bias_cell.spice]]
            set dir [file join $run_root [dict get $condition name] \
                in_lo_[string map {. p} $in_lo]]
            lappend jobs_list [list $deck $dir [expected_figures] $files]
            lappend keys [list [dict get $condition name] $in_lo]
        }
    }
    set results [dict create]
    foreach key $keys figures [bench::run_decks $jobs_list $jobs] {
        dict set results {*}$key $figures
    }
    set picks [pick $results $names $in_los]

    # report: a temporary name, then its place
    set info [dict create command $command commit $commit changed $changed \
        netlist_kind [expr {$schematic ? "schematic" : "extracted"}] \
        netlists $netlists deck $deck_path cl $cl]
    set text [report $info $conditions $in_los $picks]
    if {[catch {file mkdir [file dirname $out]} err]} {
        fulldiff::fail "cannot create [file dirname $out]: $err"
    }
    bench::write_file $out.part $text
    file rename -force $out.part $out
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "breakdown: [fulldiff::relative $out]"
    puts [format "breakdown: %d runs at %d conditions, %.1f s on %d workers" \
        [llength $jobs_list] [llength $conditions] $seconds $jobs]

    # a breach fails the command, after the report
    set lines [breaches $picks $names]
    if {[llength $lines]} {
        fail "[join $lines {; }]; see [fulldiff::relative $out]"
    }
}
