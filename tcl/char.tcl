# ----------------------------------------------------------------------
# char.tcl -- Liberty characterisation of the row cells
# ----------------------------------------------------------------------
# Sourced by tcl/fulldiff.tcl ('fulldiff char') and by tests. Errors are
# raised as one line "char: ..." with the error code CHAR. Definitions
# of every figure: doc/measurements.md, section 6.

package provide char 1.0

namespace eval char {
    # thresholds, % of VDD at outputs and of the swing at inputs;
    # the library header declares the same
    variable delay_pct       50
    variable slew_lower_pct  20
    variable slew_upper_pct  80
    # input ramp: straight, low to high level in transition / 0.6
    variable t0_ps           50
    # settling after the ramp; a run whose output is not within
    # settle_pct of its rail at the end fails
    variable settle_ps       300
    variable settle_ps_ff    40
    variable settle_pct      1
    # time step: the edge's span over steps_edge, never under 0.2 ps
    variable steps_edge      200
    variable step_min_ps     0.2
    # midpoint check: signoff's arcs bound, 5 % or 2 ps
    variable mid_pct         5
    variable mid_ps          2
    # units of the library
    variable time_unit       1e-9
    variable cap_unit        1e-12
    variable energy_unit     1e-12
    variable leak_unit       1e-12
    variable senses          {positive_unate negative_unate non_unate}
    # levels up to 1 uV past a rail pass: the rounding of an
    # expression such as vdd - 0.1 + 0.1
    variable rail_slack_v    1e-6
}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------
proc char::fail {msg} {
    return -code error -errorcode CHAR "char: $msg"
}

# ----------------------------------------------------------------------
# Cell file: cell, pin, arc, state, transition_ns, load_pf
# ----------------------------------------------------------------------
# The grid file is read first, then the cell's file, each in a safe
# interpreter that knows only its own commands: the library's cells
# share one grid, so that one pair of templates serves them all.
proc char::read_cell {path grid_path} {
    variable read_state
    variable settle_ps
    set read_state [dict create cell "" pins {} arcs {} states {} \
        transition_ns {} load_pf {} settle_ps $settle_ps]
    foreach file [list $grid_path $path] \
            commands {{transition_ns load_pf} {cell pin arc state settle_ps}} {
        if {![file isfile $file]} {
            fail "no file $file"
        }
        set fh [open $file]
        set text [read $fh]
        close $fh
        set child [interp create -safe]
        foreach command $commands {
            interp alias $child $command {} ::char::cell_file_$command
        }
        set failed [catch {$child eval $text} err]
        interp delete $child
        if {$failed} {
            fail "[file tail $file]: [lindex [split $err \n] 0]"
        }
    }
    set data $read_state
    check_cell_data $data $path
    return $data
}

# settling after the ramp, for a cell slower than the default allows;
# the end-of-run check still holds every point to its rail
proc char::cell_file_settle_ps {value} {
    variable read_state
    if {![string is double -strict $value] || $value <= 0} {
        error "settle_ps \"$value\" is not a positive number of ps"
    }
    dict set read_state settle_ps $value
}

proc char::cell_file_cell {name} {
    variable read_state
    dict set read_state cell $name
}

proc char::cell_file_pin {name direction {function ""}} {
    variable read_state
    if {$direction ni {input output}} {
        error "pin $name: direction \"$direction\" is not input or output"
    }
    if {$direction eq "output" && $function eq ""} {
        error "output pin $name has no function"
    }
    dict lappend read_state pins [list $name $direction $function]
}

# arc RELATED EDGE OUTPUT EDGE SENSE ?-with {PIN EDGE ...}? ?-side {PIN LEVEL ...}?
proc char::cell_file_arc {related edge output out_edge sense args} {
    variable read_state; variable senses
    set with {}
    set side {}
    foreach {option value} $args {
        switch -- $option {
            -with   { set with $value }
            -side   { set side $value }
            default { error "arc $related $edge: unknown option \"$option\"" }
        }
    }
    foreach e [list $edge $out_edge] {
        if {$e ni {rise fall}} {
            error "arc $related: edge \"$e\" is not rise or fall"
        }
    }
    if {$sense ni $senses} {
        error "arc $related $edge: sense \"$sense\" is not one of [join $senses {, }]"
    }
    if {($sense eq "negative_unate" && $edge eq $out_edge)
        || ($sense eq "positive_unate" && $edge ne $out_edge)} {
        error "arc $related $edge to $output $out_edge contradicts $sense"
    }
    dict lappend read_state arcs [dict create related $related edge $edge \
        output $output out_edge $out_edge sense $sense with $with side $side]
}

proc char::cell_file_state {levels} {
    variable read_state
    dict lappend read_state states $levels
}

proc char::cell_file_transition_ns {values} {
    variable read_state
    dict set read_state transition_ns $values
}

proc char::cell_file_load_pf {values} {
    variable read_state
    dict set read_state load_pf $values
}

# Every name known, every input driven in each arc, grids ascending
proc char::check_cell_data {data path} {
    set where [file tail $path]
    if {[dict get $data cell] eq ""} {
        fail "$where names no cell"
    }
    set inputs  {}
    set outputs {}
    foreach pin [dict get $data pins] {
        lassign $pin name direction
        if {$name in $inputs || $name in $outputs} {
            fail "$where: pin $name is given twice"
        }
        if {$direction eq "input"} { lappend inputs $name } else { lappend outputs $name }
    }
    if {![llength $outputs]} {
        fail "$where has no output pin"
    }
    if {![llength [dict get $data arcs]]} {
        fail "$where has no arc"
    }
    foreach arc [dict get $data arcs] {
        set related [dict get $arc related]
        set label "arc $related [dict get $arc edge]"
        if {$related ni $inputs} {
            fail "$where: $label: $related is not an input pin"
        }
        if {[dict get $arc output] ni $outputs} {
            fail "$where: $label: [dict get $arc output] is not an output pin"
        }
        set driven [list $related]
        dict for {pin edge} [dict get $arc with] {
            if {$pin ni $inputs || $edge ni {rise fall}} {
                fail "$where: $label: -with $pin $edge is not an input and an edge"
            }
            lappend driven $pin
        }
        dict for {pin level} [dict get $arc side] {
            if {$pin ni $inputs || $level ni {0 1}} {
                fail "$where: $label: -side $pin $level is not an input and 0 or 1"
            }
            lappend driven $pin
        }
        foreach pin $inputs {
            if {$pin ni $driven} {
                fail "$where: $label leaves input $pin undriven"
            }
        }
    }
    if {![llength [dict get $data states]]} {
        fail "$where has no leakage state"
    }
    foreach levels [dict get $data states] {
        foreach pin $inputs {
            if {![dict exists $levels $pin] || [dict get $levels $pin] ni {0 1}} {
                fail "$where: state {$levels} gives no level 0 or 1 for $pin"
            }
        }
    }
    foreach axis {transition_ns load_pf} {
        set values [dict get $data $axis]
        if {[llength $values] < 2} {
            fail "$where: $axis has fewer than 2 points"
        }
        set last 0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $last} {
                fail "$where: $axis is not positive and ascending at \"$value\""
            }
            set last $value
        }
    }
}

# ----------------------------------------------------------------------
# Corners of the limits file
# ----------------------------------------------------------------------
# [[corner]] tables: name, process, vdd, temp, and res, cap, hbt where
# given (typical otherwise). Values are strings or numbers.
proc char::read_corners {text} {
    set corners {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?} $line -> table]} {
            if {$current ne ""} { lappend corners $current }
            set current ""
            if {$line eq {[[corner]]}} {
                set current [dict create res typ cap typ hbt typ]
            }
            continue
        }
        if {$current eq "" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            fail "corner line \"$line\" is not key = value"
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            fail "corner key $key has the value \"$value\", neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$current ne ""} { lappend corners $current }
    if {![llength $corners]} {
        fail "no \[\[corner\]\] in the limits"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a \[\[corner\]\] has no $key"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            fail "corner [dict get $corner name]: process \"[dict get $corner process]\" is unknown"
        }
        foreach key {res cap hbt} {
            if {[dict get $corner $key] ni {typ bcs wcs}} {
                fail "corner [dict get $corner name]: $key \"[dict get $corner $key]\" is unknown"
            }
        }
    }
    return $corners
}

# ----------------------------------------------------------------------
# Levels of the limits
# ----------------------------------------------------------------------
# The [[cell]] table of CELL: its levels = {PIN = [LOW, HIGH], ...}, each
# level a string or a number. Returns a dict pin -> {low high} of the
# expressions, empty when the cell has no table or no levels. Every line
# of every [[cell]] table must be key = value.
proc char::read_levels {text cell} {
    set tables {}
    set current ""
    set in_cell 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?} $line]} {
            if {$in_cell} { lappend tables $current }
            set in_cell [expr {$line eq {[[cell]]}}]
            set current [dict create]
            continue
        }
        if {!$in_cell || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "cell line \"$line\" is not key = value"
        }
        if {[dict exists $current $key]} {
            fail "a \[\[cell\]\] gives $key twice"
        }
        dict set current $key $value
    }
    if {$in_cell} { lappend tables $current }

    set found {}
    foreach table $tables {
        if {![dict exists $table name]} {
            fail "a \[\[cell\]\] has no name"
        }
        if {![regexp {^"([A-Za-z0-9_]+)"\s*(#.*)?$} [dict get $table name] -> name]} {
            fail "a \[\[cell\]\] has the name [dict get $table name], not a quoted cell name"
        }
        if {$name eq $cell} { lappend found $table }
    }
    if {[llength $found] > 1} {
        fail "[llength $found] \[\[cell\]\] tables name $cell"
    }
    if {![llength $found] || ![dict exists [lindex $found 0] levels]} {
        return [dict create]
    }
    return [parse_levels [dict get [lindex $found 0] levels] $cell]
}

# Inline table {PIN = [LOW, HIGH], ...}; each expression checked
proc char::parse_levels {value cell} {
    if {![regexp {^\{(.*)\}\s*(#.*)?$} $value -> body]} {
        fail "levels of $cell: not an inline table {PIN = \[LOW, HIGH\], ...} on one line"
    }
    set levels [dict create]
    set rest [string trim $body]
    if {$rest eq ""} {
        fail "levels of $cell: the table is empty"
    }
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\[([^][]*)\]\s*(.*)$} \
                $rest -> pin items after]} {
            fail "levels of $cell: \"$rest\" is not PIN = \[LOW, HIGH\]"
        }
        set rest ""
        if {$after ne "" && ![regexp {^,\s*(\S.*)$} $after -> rest]} {
            fail "levels of $cell: \"$after\" follows pin $pin, not a comma and a pin"
        }
        set parts [expr {[string trim $items] eq "" ? {} : [split $items ,]}]
        # a trailing comma in an array is TOML
        if {[llength $parts] > 1 && [string trim [lindex $parts end]] eq ""} {
            set parts [lrange $parts 0 end-1]
        }
        set values {}
        foreach part $parts {
            set part [string trim $part]
            if {[regexp {^"([^"]*)"$} $part -> inner]} {
                lappend values $inner
            } elseif {[regexp {^[-+0-9.eE]+$} $part]} {
                lappend values $part
            } else {
                fail "levels of $cell, pin $pin: $part is neither a string nor a number"
            }
        }
        if {[llength $values] != 2} {
            fail "levels of $cell, pin $pin: [llength $values] levels, not 2 (low, high)"
        }
        if {[dict exists $levels $pin]} {
            fail "levels of $cell: pin $pin is given twice"
        }
        foreach expression $values {
            if {[catch {level_tokens $expression} msg]} {
                fail "levels of $cell, pin $pin: $msg"
            }
        }
        dict set levels $pin $values
    }
    return $levels
}

# Tokens of a level: numbers, vdd, + - * / ( ); anything else fails
proc char::level_tokens {expression} {
    set tokens {}
    set rest [string trim $expression]
    if {$rest eq ""} {
        error "a level is empty"
    }
    while {$rest ne ""} {
        if {[regexp {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?} $rest token]} {
            lappend tokens number $token
        } elseif {[regexp {^vdd(?![A-Za-z0-9_.])} $rest token]} {
            lappend tokens vdd $token
        } elseif {[regexp {^[-+*/()]} $rest token]} {
            lappend tokens $token $token
        } else {
            regexp {^[^-+*/()[:space:]]+|^.} $rest bad
            error "\"$expression\" uses \"$bad\", not a number, vdd, + - * / ( ) or a space"
        }
        set rest [string trimleft [string range $rest [string length $token] end]]
    }
    return $tokens
}

# Value of a level at VDD, V. Only the tokens of level_tokens reach
# expr, rebuilt with vdd's value and every number as a double, so no
# Tcl text can run and 1/2 is a half
proc char::level_value {expression vdd} {
    set text ""
    foreach {kind token} [level_tokens $expression] {
        switch -- $kind {
            vdd     { append text " " [expr {double($vdd)}] }
            number  { append text " " [expr {double($token)}] }
            default { append text " " $token }
        }
    }
    if {[catch {expr $text} value]} {
        error "\"$expression\" is not one expression of numbers and vdd"
    }
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        error "\"$expression\" has no finite value at vdd = $vdd"
    }
    return $value
}

# Levels of the input pins that EXPRESSIONS (from read_levels) names, at
# a corner: dict pin -> {low_v high_v}. Output pins' levels are the
# swing they must reach, not a drive: left out. Each level lies in 0 to
# VDD and the low below the high.
proc char::input_levels {data expressions corner} {
    variable rail_slack_v
    set cell [dict get $data cell]
    set vdd  [dict get $corner vdd]
    set where "[dict get $corner name], vdd $vdd V"
    set levels [dict create]
    dict for {pin pair} $expressions {
        set found [lsearch -inline -index 0 [dict get $data pins] $pin]
        if {$found eq ""} {
            fail "the limits give levels of $cell's pin $pin, no pin of its char file"
        }
        if {[lindex $found 1] ne "input"} { continue }
        set values {}
        foreach expression $pair side {low high} {
            if {[catch {level_value $expression $vdd} value]} {
                fail "levels of $cell, pin $pin: $value"
            }
            if {$value < -$rail_slack_v || $value > $vdd + $rail_slack_v} {
                fail "levels of $cell, pin $pin at $where: $side \"$expression\"\
                    is [format %.6g $value] V, outside 0 to $vdd V"
            }
            lappend values $value
        }
        lassign $values low high
        if {$low >= $high} {
            fail "levels of $cell, pin $pin at $where: low \"[lindex $pair 0]\"\
                ([format %.6g $low] V) is not below high \"[lindex $pair 1]\" ([format %.6g $high] V)"
        }
        dict set levels $pin $values
    }
    return $levels
}

# Low and high level of an input: its levels, else 0 and VDD
proc char::pin_swing {levels pin vdd} {
    if {[dict exists $levels $pin]} {
        return [dict get $levels $pin]
    }
    return [list 0 $vdd]
}

# A level in a deck, V
proc char::volts {value} {
    return [format %.10g $value]
}

# The kit's model sections of a corner, by absolute path
proc char::model_lines {corner models_dir} {
    set process [dict get $corner process]
    set diode [dict get {tt dio_tt ss dio_ss ff dio_ff sf dio_tt fs dio_tt} $process]
    set lines {}
    foreach {file section} [list \
            cornerMOSlv.lib mos_$process \
            cornerMOShv.lib mos_$process \
            cornerRES.lib   res_[dict get $corner res] \
            cornerCAP.lib   cap_[dict get $corner cap] \
            cornerHBT.lib   hbt_[dict get $corner hbt] \
            cornerDIO.lib   $diode] {
        lappend lines ".lib [file join $models_dir $file] $section"
    }
    return $lines
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
# Ports of .subckt CELL, continuation lines joined
proc char::subckt_ports {text cell} {
    regsub -all {\n\+} $text " " joined
    set re [format {^\s*\.subckt\s+%s\s+([^\n]*)$} $cell]
    if {![regexp -line -nocase $re $joined -> ports]} {
        fail "netlist has no .subckt $cell"
    }
    set result {}
    foreach port $ports {
        if {[string match *=* $port]} { break }
        lappend result $port
    }
    return $result
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
# Grid points of an arc session: list of {tag transition_ns load_pf};
# tag "I_J" for grid points, "mI_J" for the midpoint after I and J
proc char::grid_points {data} {
    set points {}
    set i 0
    foreach tr [dict get $data transition_ns] {
        set j 0
        foreach cl [dict get $data load_pf] {
            lappend points [list ${i}_$j $tr $cl]
            incr j
        }
        incr i
    }
    return $points
}

proc char::mid_points {data} {
    set trs [dict get $data transition_ns]
    set cls [dict get $data load_pf]
    set points {}
    for {set i 0} {$i + 1 < [llength $trs]} {incr i} {
        set tr [expr {([lindex $trs $i] + [lindex $trs $i+1]) / 2.0}]
        for {set j 0} {$j + 1 < [llength $cls]} {incr j} {
            set cl [expr {([lindex $cls $j] + [lindex $cls $j+1]) / 2.0}]
            lappend points [list m${i}_$j $tr $cl]
        }
    }
    return $points
}

# span of one point, ps: start, ramp, settling (SETTLE_PS, the cell's)
proc char::point_times {tr_ns cl_pf settle_ps} {
    variable t0_ps; variable settle_ps_ff
    variable steps_edge; variable step_min_ps
    set ramp_ps [expr {$tr_ns * 1000.0 / 0.6}]
    set cl_ff   [expr {$cl_pf * 1000.0}]
    set stop_ps [expr {$t0_ps + $ramp_ps + $settle_ps + $settle_ps_ff * $cl_ff}]
    set step_ps [expr {max($step_min_ps, ($ramp_ps + 20.0 * $cl_ff) / $steps_edge)}]
    return [list $stop_ps $step_ps]
}

# Node name of a port in the deck
proc char::node {port} {
    return [string tolower $port]
}

# Common head: title, models, temperature, supplies, the cell
proc char::deck_head {title models corner cell ports netlist_name} {
    set vdd [dict get $corner vdd]
    set lines [list "* $title"]
    lappend lines {*}$models
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd = $vdd"
    lappend lines ".include $netlist_name"
    lappend lines "xdut [join [lmap p $ports {node $p}]] $cell"
    lappend lines "vvdd vdd 0 {vdd}"
    lappend lines "vvss vss 0 0"
    return $lines
}

# The cell's ports split into supplies and pins; every port is known
proc char::check_ports {data ports} {
    set names [lmap pin [dict get $data pins] {lindex $pin 0}]
    foreach port $ports {
        if {$port in {VDD VSS}} { continue }
        if {$port ni $names} {
            fail "netlist port $port of [dict get $data cell] is no pin of its char file"
        }
    }
    foreach name [concat $names VDD VSS] {
        if {$name ni $ports} {
            fail "[dict get $data cell] has no port $name in its netlist"
        }
    }
}

# One arc, every point of POINTS: returns {deck expected}. LEVELS, from
# input_levels: each input between its low and high, others 0 and VDD.
proc char::arc_deck {data corner levels arc points models netlist_name ports} {
    variable delay_pct; variable slew_lower_pct; variable slew_upper_pct
    variable t0_ps
    set cell [dict get $data cell]
    set vdd  [dict get $corner vdd]
    set rel  [dict get $arc related]
    set out  [dict get $arc output]
    set title "$cell: $rel [dict get $arc edge] to $out [dict get $arc out_edge],\
        [dict get $corner name] (written by fulldiff char)"
    set lines [deck_head $title $models $corner $cell $ports $netlist_name]
    lappend lines ".param tr_ns = 0.1 cl_pf = 0.01"

    # driven pins: a ramp of the transition's 20-80 time / 0.6
    set drive [dict create $rel [dict get $arc edge]]
    dict for {pin edge} [dict get $arc with] { dict set drive $pin $edge }
    set t0 [expr {$t0_ps * 1e-12}]
    dict for {pin edge} $drive {
        lassign [pin_swing $levels $pin $vdd] low high
        lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] from to
        set from [volts $from]
        set to   [volts $to]
        set n [node $pin]
        lappend lines "v$n $n 0 pwl(0 {$from} $t0 {$from} {$t0 + tr_ns*1e-9/0.6} {$to})"
    }
    dict for {pin level} [dict get $arc side] {
        set n [node $pin]
        lappend lines "v$n $n 0 {[volts [lindex [pin_swing $levels $pin $vdd] $level]]}"
    }
    set n_out [node $out]
    lappend lines "cload $n_out 0 {cl_pf*1e-12}"

    # input threshold: the middle of the related pin's swing
    lassign [pin_swing $levels $rel $vdd] low high
    set in_mid [volts [expr {$low + ($high - $low) * $delay_pct / 100.0}]]
    set mid    [expr {$vdd * $delay_pct / 100.0}]
    set s_low  [expr {$vdd * $slew_lower_pct / 100.0}]
    set s_high [expr {$vdd * $slew_upper_pct / 100.0}]
    set in_edge  [dict get $arc edge]
    set out_edge [dict get $arc out_edge]
    if {$out_edge eq "rise"} {
        set s_from $s_low;  set s_to $s_high
    } else {
        set s_from $s_high; set s_to $s_low
    }
    set n_rel [node $rel]

    lappend lines ".control" "set num_threads = 1"
    set expected {}
    set first 1
    foreach point $points {
        lassign $point tag tr cl
        lassign [point_times $tr $cl [dict get $data settle_ps]] stop_ps step_ps
        set tr [format %.6g $tr]
        set cl [format %.6g $cl]
        # the last time point may fall just short of the stop time
        set end_ps [expr {$stop_ps - $step_ps}]
        lappend lines "* point $tag: $tr ns, $cl pF" \
            "alterparam tr_ns = $tr" "alterparam cl_pf = $cl" "reset" \
            [format "tran %.4gp %.6gp" $step_ps $stop_ps] \
            "meas tran delay_$tag trig v($n_rel) val=$in_mid $in_edge=1 targ v($n_out) val=$mid $out_edge=1" \
            "meas tran slew_$tag trig v($n_out) val=$s_from $out_edge=1 targ v($n_out) val=$s_to $out_edge=1" \
            [format "meas tran charge_%s integ i(vvdd) from=0 to=%.6gp" $tag $stop_ps] \
            [format "meas tran final_%s find v(%s) at=%.6gp" $tag $n_out $end_ps]
        lappend expected delay_$tag slew_$tag charge_$tag final_$tag
        # input charge at the first point, one figure a driven pin
        if {$first} {
            foreach pin [dict keys $drive] {
                set n [node $pin]
                lappend lines [format "meas tran qin_%s integ i(v%s) from=0 to=%.6gp" \
                    $n $n $stop_ps]
                lappend expected qin_$n
            }
            set first 0
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $expected]
}

# Leakage states: one operating point each, supply power and outputs.
# Each input at its low or high level (LEVELS, from input_levels) for
# its state's 0 or 1.
proc char::static_deck {data corner levels models netlist_name ports} {
    set cell [dict get $data cell]
    set vdd  [dict get $corner vdd]
    set title "$cell: leakage states, [dict get $corner name] (written by fulldiff char)"
    set lines [deck_head $title $models $corner $cell $ports $netlist_name]
    set inputs  {}
    set outputs {}
    foreach pin [dict get $data pins] {
        lassign $pin name direction
        if {$direction eq "input"} { lappend inputs $name } else { lappend outputs $name }
    }
    set params {}
    foreach pin $inputs {
        set n [node $pin]
        lappend params "drive_${n}_v = 0"
        lappend lines "v$n $n 0 {drive_${n}_v}"
    }
    lappend lines ".param [join $params { }]" ".control" "set num_threads = 1"
    set expected {}
    set k 0
    foreach state [dict get $data states] {
        lappend lines "* state $k: $state"
        foreach pin $inputs {
            set level [lindex [pin_swing $levels $pin $vdd] [dict get $state $pin]]
            lappend lines "alterparam drive_[node $pin]_v = [volts $level]"
        }
        lappend lines "reset" "op" \
            "let leakage_$k = -v(vdd) * i(vvdd)" "print leakage_$k"
        lappend expected leakage_$k
        foreach pin $outputs {
            set n [node $pin]
            lappend lines "let level_${n}_$k = v($n)" "print level_${n}_$k"
            lappend expected level_${n}_$k
        }
        incr k
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $expected]
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------
# Points of an arc from its figures: dict tag -> {delay slew charge}
# in s and C. A figure of a point that the session did not hold, such
# as one past the grid's last point, is refused, and so is an output
# that had not settled at the end.
proc char::arc_results {figures points corner arc} {
    variable settle_pct
    set vdd  [dict get $corner vdd]
    set rail [expr {[dict get $arc out_edge] eq "rise" ? $vdd : 0.0}]
    set tags [lmap point $points {lindex $point 0}]
    dict for {name value} $figures {
        if {[regexp {^(delay|slew|charge|final)_(m?[0-9]+_[0-9]+)$} $name -> kind tag]
                && $tag ni $tags} {
            fail "figure $name is of no point of the grid"
        }
    }
    set results [dict create]
    foreach tag $tags {
        set values {}
        foreach kind {delay slew charge final} {
            if {![dict exists $figures ${kind}_$tag]} {
                fail "no figure ${kind}_$tag"
            }
            set value [dict get $figures ${kind}_$tag]
            if {![string is double -strict $value]} {
                fail "figure ${kind}_$tag is \"$value\", not a number"
            }
            dict set values $kind $value
        }
        if {abs([dict get $values final] - $rail) > $vdd * $settle_pct / 100.0} {
            fail "output [dict get $arc output] is at [format %.4g [dict get $values final]] V\
                at the end of point $tag, not within $settle_pct % of VDD of $rail V"
        }
        if {[dict get $values slew] <= 0} {
            fail "transition of point $tag is [dict get $values slew] s, not positive"
        }
        dict set results $tag $values
    }
    return $results
}

# Input capacitance from the charge of a driven pin's source over its
# swing, V (high less low level): a rising input takes charge (its
# source current is negative), a falling one gives it back. Returns
# farads.
proc char::pin_capacitance {charge edge swing_v} {
    if {![string is double -strict $charge]} {
        fail "input charge \"$charge\" is not a number"
    }
    if {![string is double -strict $swing_v] || $swing_v <= 0} {
        fail "input swing \"$swing_v\" V is not a positive number"
    }
    set taken [expr {$edge eq "rise" ? -$charge : $charge}]
    if {$taken <= 0} {
        fail "input charge of a $edge edge has the wrong sign ($charge C)"
    }
    return [expr {$taken / $swing_v}]
}

# Greater of two values, each a number
proc char::worst {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value]} {
            fail "\"$value\" is not a number"
        }
    }
    return [expr {$a >= $b ? $a : $b}]
}

# Rows of a table from grid results: rows by transition, columns by
# load, of KIND
proc char::table {results data kind} {
    set rows {}
    set i 0
    foreach tr [dict get $data transition_ns] {
        set row {}
        set j 0
        foreach cl [dict get $data load_pf] {
            lappend row [dict get $results ${i}_$j $kind]
            incr j
        }
        lappend rows $row
        incr i
    }
    return $rows
}

# Bilinear interpolation in ROWS (by XS, columns by YS). A point
# outside the grid, even just past its last point, is refused.
proc char::interpolate {xs ys rows x y} {
    set i [bracket $xs $x]
    set j [bracket $ys $y]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j];   set f01 [lindex $rows $i $j+1]
    set f10 [lindex $rows $i+1 $j]; set f11 [lindex $rows $i+1 $j+1]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}

# index of the grid interval holding VALUE
proc char::bracket {axis value} {
    set n [llength $axis]
    if {$n < 2} {
        fail "grid axis {$axis} has fewer than 2 points"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        fail "$value lies outside the grid [lindex $axis 0] to [lindex $axis end]"
    }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$value <= [lindex $axis $i+1]} { return $i }
    }
    return [expr {$n - 2}]
}

# Midpoints against the grid: list of {error_pct error_ps kind tag};
# a miss is over both bounds
proc char::midpoint_errors {grid_results mid_results data} {
    set xs [dict get $data transition_ns]
    set ys [dict get $data load_pf]
    set errors {}
    dict for {tag values} $mid_results {
        if {![regexp {^m([0-9]+)_([0-9]+)$} $tag -> i j]} {
            fail "midpoint tag $tag is garbled"
        }
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        foreach kind {delay slew} {
            set table [table $grid_results $data $kind]
            set guess [interpolate $xs $ys $table $x $y]
            set sim   [dict get $values $kind]
            set error_ps [expr {abs($guess - $sim) * 1e12}]
            set error_pct [expr {$sim == 0 ? 1e9 : 100.0 * abs($guess - $sim) / abs($sim)}]
            lappend errors [list $error_pct $error_ps $kind $tag]
        }
    }
    return $errors
}

# Worst midpoint error: {error_pct error_ps kind tag miss}. A point
# misses when it is over both bounds, so its score is the lesser of its
# errors over their bounds, and the worst has the greatest score.
proc char::worst_midpoint {errors} {
    variable mid_pct; variable mid_ps
    if {![llength $errors]} {
        fail "no midpoint to judge"
    }
    set worst ""
    set worst_score -1
    foreach error $errors {
        lassign $error pct ps
        set score [expr {min($pct / double($mid_pct), $ps / double($mid_ps))}]
        if {$score > $worst_score} {
            set worst $error
            set worst_score $score
        }
    }
    return [list {*}$worst [expr {$worst_score > 1.0}]]
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------
proc char::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc char::index_line {name values} {
    return "$name (\"[join [lmap v $values {number $v}] {, }]\");"
}

# A table group: NAME (TEMPLATE) with indices and rows; INDENT spaces
proc char::table_group {name template xs ys rows scale indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  [index_line index_1 $xs]"
    lappend lines "$pad  [index_line index_2 $ys]"
    set row_texts {}
    foreach row $rows {
        lappend row_texts "\"[join [lmap v $row {number [expr {$v * $scale}]}] {, }]\""
    }
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $row_texts] - 1}]
    set k 0
    foreach text $row_texts {
        lappend lines "$pad    $text[expr {$k < $last ? ", \\" : " \\"}]"
        incr k
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# The cell group. LEVELS: dict pin -> {low_v high_v} of the inputs that
# the limits give levels, each noted in its pin group; ARCS: list of
# {arc results energy_rows}; CAPS: dict pin -> {rise F fall F};
# LEAKAGE: list of {state W}; AREA in um2
proc char::liberty_cell {data levels arcs caps leakage area} {
    variable time_unit; variable cap_unit; variable energy_unit; variable leak_unit
    set cell [dict get $data cell]
    set xs [dict get $data transition_ns]
    set ys [dict get $data load_pf]
    set n  "[llength $xs]x[llength $ys]"
    set lines [list "  cell ($cell) \{" "    area : [number $area];"]

    # leakage: each state, and their mean
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [lindex $state 1]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$total / [llength $leakage] / $leak_unit}]];"
    foreach state $leakage {
        lassign $state inputs power
        set terms {}
        dict for {pin level} $inputs {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        lappend lines "    leakage_power () \{" \
            "      value : [number [expr {$power / $leak_unit}]];" \
            "      when : \"[join $terms &]\";" "    \}"
    }

    foreach pin [dict get $data pins] {
        lassign $pin name direction function
        lappend lines "    pin ($name) \{" "      direction : $direction;"
        if {$direction eq "input" && [dict exists $levels $name]} {
            lassign [dict get $levels $name] low high
            lappend lines "      /* driven from [number $low] V to [number $high] V */"
        }
        if {$direction eq "input"} {
            if {![dict exists $caps $name]} {
                fail "input $name of $cell has no measured capacitance"
            }
            set rise [dict get $caps $name rise]
            set fall [dict get $caps $name fall]
            lappend lines \
                "      capacitance : [number [expr {[worst $rise $fall] / $cap_unit}]];" \
                "      rise_capacitance : [number [expr {$rise / $cap_unit}]];" \
                "      fall_capacitance : [number [expr {$fall / $cap_unit}]];" \
                "      max_transition : [number [lindex $xs end]];" "    \}"
            continue
        }
        lappend lines "      function : \"$function\";" \
            "      max_capacitance : [number [lindex $ys end]];"
        # one timing and one internal_power group a related pin
        set related_pins {}
        foreach item $arcs {
            set arc [lindex $item 0]
            if {[dict get $arc output] ne $name} { continue }
            set related [dict get $arc related]
            if {$related ni $related_pins} { lappend related_pins $related }
        }
        foreach related $related_pins {
            set timing [list "      timing () \{" \
                "        related_pin : \"$related\";"]
            set power [list "      internal_power () \{" \
                "        related_pin : \"$related\";"]
            set sense ""
            foreach item $arcs {
                lassign $item arc results energy
                if {[dict get $arc output] ne $name || [dict get $arc related] ne $related} {
                    continue
                }
                set sense [dict get $arc sense]
                set edge [dict get $arc out_edge]
                lappend timing \
                    [table_group cell_$edge delay_$n $xs $ys [table $results $data delay] \
                        [expr {1.0 / $time_unit}] 8] \
                    [table_group ${edge}_transition delay_$n $xs $ys \
                        [table $results $data slew] [expr {1.0 / $time_unit}] 8]
                lappend power [table_group ${edge}_power energy_$n $xs $ys $energy \
                    [expr {1.0 / $energy_unit}] 8]
            }
            lappend lines {*}[linsert $timing 2 "        timing_sense : $sense;" \
                "        timing_type : combinational;"]
            lappend lines "      \}" {*}$power "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Header, templates and cell groups of one corner's library
proc char::liberty_library {corner library_name cells xs ys command} {
    variable delay_pct; variable slew_lower_pct; variable slew_upper_pct
    set n "[llength $xs]x[llength $ys]"
    set name [dict get $corner name]
    set lines [list \
        "/* $library_name.lib -- written by '$command'; do not edit */" \
        "/* Corner $name: process [dict get $corner process], res [dict get $corner res],\
            cap [dict get $corner cap], hbt [dict get $corner hbt],\
            [dict get $corner vdd] V, [dict get $corner temp] C. */" \
        "/* Extracted netlists (signoff extract); each input a straight ramp from\
            rail to rail, or between the levels that the limits give its pin (noted\
            in the pin group), indexed by its $slew_lower_pct-$slew_upper_pct % time;\
            input thresholds are % of that swing. */" \
        "library ($library_name) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : [dict get $corner vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : [dict get $corner vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  input_threshold_pct_rise : $delay_pct;" \
        "  input_threshold_pct_fall : $delay_pct;" \
        "  output_threshold_pct_rise : $delay_pct;" \
        "  output_threshold_pct_fall : $delay_pct;" \
        "  slew_lower_threshold_pct_rise : $slew_lower_pct;" \
        "  slew_lower_threshold_pct_fall : $slew_lower_pct;" \
        "  slew_upper_threshold_pct_rise : $slew_upper_pct;" \
        "  slew_upper_threshold_pct_fall : $slew_upper_pct;" \
        "  slew_derate_from_library : 1;" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number [lindex $xs end]];" \
        "  lu_table_template (delay_$n) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    [index_line index_1 $xs]" \
        "    [index_line index_2 $ys]" \
        "  \}" \
        "  power_lut_template (energy_$n) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    [index_line index_1 $xs]" \
        "    [index_line index_2 $ys]" \
        "  \}"]
    foreach cell $cells {
        lappend lines $cell
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------
# Internal energy of each grid point, J: supply energy over the run,
# less leakage over the run and, where the output rises, the load's
# C x VDD^2. CHARGE is the integral of the supply source's current
# (negative while it delivers).
proc char::energy_rows {results data corner arc leak_w} {
    set vdd [dict get $corner vdd]
    foreach point [grid_points $data] {
        lassign $point tag tr cl
        lassign [point_times $tr $cl [dict get $data settle_ps]] stop_ps
        set energy [expr {-$vdd * [dict get $results $tag charge] \
            - $leak_w * $stop_ps * 1e-12}]
        if {[dict get $arc out_edge] eq "rise"} {
            set energy [expr {$energy - $cl * 1e-12 * $vdd * $vdd}]
        }
        dict set results $tag energy $energy
    }
    return [table $results $data energy]
}
