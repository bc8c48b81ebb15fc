# ----------------------------------------------------------------------
# bench.tcl -- run ngspice benches and read their figures
# ----------------------------------------------------------------------
# Sourced by bin tools and tests. Errors are raised as one line
# "bench: ..." with the error code BENCH.
#
#   bench::read_figures TEXT                   dict of figure lines
#   bench::run_deck DECK_TEXT DIR EXPECTED     ngspice -b, dict of figures
#   bench::run_decks JOBS MAX_JOBS             several decks in parallel
#   bench::substitute DECK_TEXT STANDIN_TEXT ?HEADER?
#                                              deck with Xdut replaced
#   bench::read_file PATH                      text of a deck or stand-in

package provide bench 1.0

namespace eval bench {
    variable time_limit_s  600
    variable deck_name     deck.sp
    variable log_name      ngspice.log
    variable kit           ihp-sg13g2
    # run state and output, by run serial
    variable state
    variable text
    variable serial        0
    variable chan_of
    variable timer_of
}

# ----------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------
# A figure line is "name = number", as the decks echo them, or a .meas
# result, "name<padding>=  number", which may go on with "from= ... to=
# ..." or "at= ...". ngspice prints numbers in plain or exponent form,
# never with a unit suffix. A .meas result "name = failed" is an error.
namespace eval bench {
    variable figure_pattern {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?:\s+[a-z]+=.*)?\s*$}
    variable failed_pattern {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed\s*$}
    variable error_pattern  {^\s*(bench error:.*?)\s*$}
    # ngspice messages on rejected or dropped netlist lines
    variable problem_patterns {
        {^Error\M}
        {^Fatal error}
        {\mignored!?$}
    }
}

# ----------------------------------------------------------------------
# Errors and files
# ----------------------------------------------------------------------
proc bench::fail {msg} {
    return -code error -errorcode BENCH "bench: $msg"
}

proc bench::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    if {[catch {open $path} fh]} {
        fail "cannot read $path: $fh"
    }
    set text [read $fh]
    close $fh
    return $text
}

proc bench::write_file {path text} {
    if {[catch {open $path w} fh]} {
        fail "cannot write $path: $fh"
    }
    puts -nonewline $fh $text
    close $fh
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
# A name printed twice with one value is kept once; with two values, or
# a "bench error:" line anywhere, the text is rejected.
proc bench::read_figures {text} {
    variable figure_pattern; variable error_pattern; variable failed_pattern
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line -> message]} {
            fail "output holds \"$message\""
        }
        if {[regexp $failed_pattern $line -> name]} {
            fail "measurement $name failed"
        }
        if {![regexp $figure_pattern $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            set first [dict get $figures $name]
            if {$first != $value} {
                fail "figure $name printed twice, as $first and $value"
            }
            continue
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------
# Deck with a stand-in
# ----------------------------------------------------------------------
# The Xdut line and its "+" continuation lines are replaced; HEADER goes
# after the title line. SPICE names are not case-sensitive.
proc bench::substitute {deck_text standin_text {header ""}} {
    set lines [split $deck_text \n]
    set starts {}
    # line 0 is the title, never an element
    for {set index 1} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\s*xdut(\s|$)} [lindex $lines $index]]} {
            lappend starts $index
        }
    }
    if {[llength $starts] == 0} {
        fail "deck has no Xdut line"
    }
    if {[llength $starts] > 1} {
        set numbers [lmap index $starts {expr {$index + 1}}]
        fail "deck has [llength $starts] Xdut lines, lines [join $numbers {, }]"
    }

    # ngspice keeps the last .param of a name, silently: a header value
    # for a name the deck sets again would be lost
    set header_lines [split [string trimright $header \n] \n]
    if {$header eq ""} { set header_lines {} }
    set deck_params [param_lines $lines]
    dict for {name index} [param_lines $header_lines] {
        if {[dict exists $deck_params $name]} {
            fail "header sets $name, which the deck sets again on line\
                [expr {[dict get $deck_params $name] + 1}]; ngspice keeps\
                the deck's value"
        }
    }

    set first [lindex $starts 0]
    set last  $first
    while {$last + 1 < [llength $lines]
           && [regexp {^\s*\+} [lindex $lines [expr {$last + 1}]]]} {
        incr last
    }
    set standin [split [string trimright $standin_text \n] \n]
    set lines [lreplace $lines $first $last {*}$standin]
    set lines [linsert $lines 1 {*}$header_lines]
    return [join $lines \n]
}

# Names set by .param lines: dict of lower-case name and line index
proc bench::param_lines {lines} {
    set names [dict create]
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            # comments and {expressions} hold no names being set
            regsub {\s[$;].*$} $body "" body
            regsub -all {\{[^\}]*\}} $body "" body
            foreach {-> name} [regexp -all -inline \
                    {([A-Za-z_][A-Za-z0-9_]*)\s*=} $body] {
                set name [string tolower $name]
                if {![dict exists $names $name]} {
                    dict set names $name $index
                }
            }
        }
        incr index
    }
    return $names
}

# Replace each value where the deck sets it: ngspice keeps the last
# .param of a name, so a header line would be lost.
proc bench::set_params {deck_text values} {
    set lines [split $deck_text \n]
    dict for {name value} $values {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            fail "\"$name\" is not a parameter name"
        }
        set found {}
        set index 0
        foreach line $lines {
            if {[param_span $line $name] ne ""} { lappend found $index }
            incr index
        }
        if {![llength $found]} {
            fail "the deck has no .param $name"
        }
        # a second line would win
        if {[llength $found] > 1} {
            set numbers [lmap index $found {expr {$index + 1}}]
            fail "the deck sets .param $name on lines [join $numbers {, }]"
        }
        set index [lindex $found 0]
        set line  [lindex $lines $index]
        lassign [param_span $line $name] first last
        lset lines $index [string replace $line $first $last $value]
    }
    return [join $lines \n]
}

# span of NAME's value, or none
proc bench::param_span {line name} {
    if {![regexp -nocase {^\s*\.param\s} $line]} { return "" }
    # comments cut off
    set body $line
    if {[regexp -indices {\s[$;]} $body comment]} {
        set body [string range $body 0 [lindex $comment 0]]
    }
    # expressions masked
    set masked $body
    foreach span [regexp -all -inline -indices {\{[^\}]*\}} $body] {
        lassign $span from to
        set masked [string replace $masked $from $to \
            [string repeat x [expr {$to - $from + 1}]]]
    }
    set pattern [format {\s%s\s*=\s*} $name]
    if {![regexp -nocase -indices $pattern $masked equals]} { return "" }
    set start [expr {[lindex $equals 1] + 1}]
    if {![regexp -indices {^(\{[^\}]*\}|\S+)} [string range $body $start end] value]} {
        fail "the .param line \"[string trim $line]\" gives $name no value"
    }
    return [list [expr {$start + [lindex $value 0]}] [expr {$start + [lindex $value 1]}]]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
# ngspice -b in DIR, with the kit named in PDK and one thread. Returns
# the dict of figures; every name in EXPECTED must be there.
proc bench::run_deck {deck_text dir expected} {
    return [lindex [run_decks [list [list $deck_text $dir $expected]] 1] 0]
}

# Several decks, at most MAX_JOBS ngspice runs at a time, each in its
# own folder with one thread. JOBS is a list of {deck_text dir expected
# ?files?}, FILES a dict of name and text written beside the deck;
# returns their figure dicts in the same order. The first failure, in
# list order, is raised once every run has ended.
proc bench::run_decks {jobs max_jobs} {
    variable deck_name; variable kit
    if {![string is integer -strict $max_jobs] || $max_jobs < 1} {
        fail "job count \"$max_jobs\" is not a whole number of at least 1"
    }
    if {![on_path ngspice]} {
        fail "ngspice not found on PATH"
    }
    foreach job $jobs {
        lassign $job deck_text dir expected files
        # a left .spiceinit would load models and options into the run
        if {[file exists $dir]} {
            set held [lsearch -all -inline -not -regexp \
                [glob -nocomplain -directory $dir -tails * .*] {^\.\.?$}]
            if {[llength $held]} {
                fail "run folder $dir is not empty"
            }
        } elseif {[catch {file mkdir $dir} err]} {
            fail "cannot create $dir: $err"
        }
        write_file [file join $dir $deck_name] $deck_text
        dict for {name text} $files {
            write_file [file join $dir $name] $text
        }
    }

    set env_changes [list PDK $kit OMP_NUM_THREADS 1]
    set runs [run_ngspice_all [lmap job $jobs {lindex $job 1}] \
        $env_changes $max_jobs]

    set results {}
    set first_error ""
    foreach job $jobs run $runs {
        lassign $job deck_text dir expected
        lassign $run status out
        if {[catch {check_output $dir $status $out $expected} figures]} {
            if {$first_error eq ""} { set first_error $figures }
            lappend results {}
            continue
        }
        lappend results $figures
    }
    if {$first_error ne ""} {
        return -code error -errorcode BENCH $first_error
    }
    return $results
}

# Output of one run: log written, then the exit status, netlist
# problems and the expected figures checked
proc bench::check_output {dir status out expected} {
    variable log_name
    write_file [file join $dir $log_name] $out

    set where "ngspice in $dir"
    set lines [split $out \n]
    set message [lsearch -inline -regexp $lines {^\s*bench error:}]
    if {$message ne ""} {
        fail "$where printed \"[string trim $message]\" ($status)"
    }
    set problem [netlist_problem $lines]
    if {$status ne "exit status 0"} {
        if {$problem eq ""} {
            set problem [string trim [lindex \
                [lsearch -all -inline -not -regexp $lines {^\s*$}] end]]
        }
        if {$problem eq ""} { set problem "no output" }
        fail "$where ended with $status: $problem"
    }
    # ngspice drops some malformed element lines with a warning and runs
    # on: the figures would come from another circuit
    if {$problem ne ""} {
        fail "$where reported an error: $problem"
    }

    set figures [read_figures $out]
    foreach name $expected {
        if {[dict exists $figures $name]} { continue }
        set pattern [format {^%s\s*=\s*(.*?)\s*$} $name]
        if {[regexp -line $pattern $out -> value]} {
            fail "$where printed $name as \"$value\", not a number"
        }
        fail "$where printed no figure $name"
    }
    return $figures
}

# PATH looked up on each call: auto_execok keeps its first answer
proc bench::on_path {program} {
    if {![info exists ::env(PATH)]} { return 0 }
    foreach dir [split $::env(PATH) :] {
        if {$dir eq ""} { set dir . }
        set path [file join $dir $program]
        if {[file isfile $path] && [file executable $path]} { return 1 }
    }
    return 0
}

# First output line that reports a rejected or dropped netlist line,
# with the line it names; "" when there is none
proc bench::netlist_problem {lines} {
    variable problem_patterns
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        foreach pattern $problem_patterns {
            if {![regexp $pattern $line]} { continue }
            # "Error on line N or its substitute:" names it on the next
            set next [string trim [lindex $lines [expr {$index + 1}]]]
            if {[string index $line end] eq ":" && $next ne ""} {
                append line " " $next
            }
            return $line
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# Child processes
# ----------------------------------------------------------------------
# ngspice -b in each folder of DIRS, at most MAX_JOBS at a time. Returns
# a list of {status output} in the order of DIRS; status is "exit status
# N", "killed by SIGNAL" or "a kill at the time limit of N s".
proc bench::run_ngspice_all {dirs env_changes max_jobs} {
    variable state
    set ids {}
    set waiting $dirs
    set running 0
    set results [dict create]
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $max_jobs} {
            set dir [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lappend ids [start_ngspice $dir $env_changes]
            incr running
        }
        # one run ends, or reaches its time limit
        vwait ::bench::ended
        foreach id $ids {
            if {[dict exists $results $id]} { continue }
            if {$state($id) in {done timeout}} {
                dict set results $id [finish_ngspice $id]
                incr running -1
            }
        }
    }
    return [lmap id $ids {dict get $results $id}]
}

# Starts ngspice -b in DIR; returns the run's serial
proc bench::start_ngspice {dir env_changes} {
    variable deck_name; variable time_limit_s
    variable state; variable text; variable serial
    variable chan_of; variable timer_of
    set saved {}
    dict for {name value} $env_changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        } else {
            dict set saved $name <unset>
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $dir
    set failed [catch {open |[list ngspice -b $deck_name 2>@1] r} chan]
    cd $here
    dict for {name value} $saved {
        if {$value eq "<unset>"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    if {$failed} {
        fail "ngspice did not start in $dir: $chan"
    }

    set id [incr serial]
    set state($id) running
    set text($id)  ""
    set chan_of($id) $chan
    fconfigure $chan -blocking 0 -translation auto
    fileevent $chan readable [list ::bench::collect $chan $id]
    set timer_of($id) [after [expr {round($time_limit_s * 1000)}] \
        [list ::bench::mark $id timeout]]
    return $id
}

# Ends run ID: returns {status output}
proc bench::finish_ngspice {id} {
    variable state; variable text; variable time_limit_s
    variable chan_of; variable timer_of
    set chan $chan_of($id)
    after cancel $timer_of($id)
    fileevent $chan readable {}
    set out $text($id)

    set status "exit status 0"
    if {$state($id) eq "timeout"} {
        # kill first: close waits for the child to end
        catch {exec kill -KILL {*}[pid $chan]}
        set status "a kill at the time limit of $time_limit_s s"
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err opts] && $state($id) ne "timeout"} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exit status [lindex $code 2]" }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status "error on close: $err" }
        }
    }
    unset state($id) text($id) chan_of($id) timer_of($id)
    return [list $status $out]
}

# run ID ends as STATE; wakes run_ngspice_all
proc bench::mark {id how} {
    variable state
    if {[info exists state($id)] && $state($id) eq "running"} {
        set state($id) $how
    }
    set ::bench::ended $id
}

# output into text(ID); at end of file the run is done
proc bench::collect {chan id} {
    variable text
    append text($id) [read $chan]
    if {[eof $chan]} {
        mark $id done
    }
}
