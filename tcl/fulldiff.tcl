# ----------------------------------------------------------------------
# fulldiff.tcl -- sub-commands of bin/fulldiff
# ----------------------------------------------------------------------
# Each command checks its inputs and tools, works in a run folder of its
# own under build/run/, and moves its outputs into place only when they
# are complete. Errors are raised as "fulldiff: ..." and printed once.

package require json
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] char.tcl]
source [file join [file dirname [info script]] breakdown.tcl]

namespace eval fulldiff {
    variable root   ""
    variable build  ""
    variable kit    ihp-sg13g2
    variable kits   {ihp-sg13g2}
    variable usage  "usage: fulldiff \[-kit NAME\] netlist|layout|lvs CELL | char \[-jobs N\] \[CELL ...\] | breakdown \[-jobs N\] \[-schematic\] \[-out FILE\]"
    variable library fulldiff_hv
}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------
proc fulldiff::fail {msg} {
    return -code error -errorcode FULLDIFF "fulldiff: $msg"
}

# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------
proc fulldiff::main {root_dir argv} {
    variable root; variable build; variable kit
    set root $root_dir
    if {[info exists ::env(FULLDIFF_BUILD)] && $::env(FULLDIFF_BUILD) ne ""} {
        set build [file normalize $::env(FULLDIFF_BUILD)]
    } else {
        set build [file join $root build]
    }
    if {[catch {dispatch $argv} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "FULLDIFF"} {
            puts stderr $msg
        } elseif {$code in {BENCH CHAR BREAKDOWN}} {
            puts stderr "fulldiff: $msg"
        } else {
            puts stderr "fulldiff: internal error: [lindex [split $msg \n] 0]"
        }
        return 1
    }
    return 0
}

proc fulldiff::dispatch {argv} {
    variable kit; variable kits; variable usage
    if {[lindex $argv 0] eq "-kit"} {
        if {[llength $argv] < 2} { fail $usage }
        set kit  [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {$kit ni $kits} {
        fail "kit $kit is not supported; fulldiff draws for [join $kits {, }] only"
    }
    set cmd  [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $cmd {
        netlist   { cmd_netlist {*}$args }
        layout    { cmd_layout  {*}$args }
        lvs       { cmd_lvs     {*}$args }
        char      { cmd_char    {*}$args }
        breakdown { breakdown::command {*}$args }
        ""        { fail $usage }
        default   { fail "unknown command '$cmd'; $usage" }
    }
}

# ----------------------------------------------------------------------
# Environment: kit, tools, HOME
# ----------------------------------------------------------------------
proc fulldiff::setup_env {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set; it must hold $kit"
    }
    set kit_dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $kit_dir libs.tech]]} {
        fail "kit $kit not found under PDK_ROOT=$::env(PDK_ROOT)"
    }
    # the kit's .spiceinit and xschemrc expand $PDK_ROOT/$PDK
    set ::env(PDK) $kit
    return $kit_dir
}

proc fulldiff::need_tool {name} {
    if {[auto_execok $name] eq ""} {
        fail "$name not found on PATH"
    }
}

# HOME set, and $HOME/.xschem made: xschem exits 1 without it
proc fulldiff::need_home {} {
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        fail "HOME is not set"
    }
    set dir [file join $::env(HOME) .xschem]
    if {[catch {file mkdir $dir} err]} {
        fail "cannot create $dir: $err"
    }
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
# The library's cells, read from the locked specification
proc fulldiff::library_cells {} {
    variable root
    set path [file join $root signoff fulldiff.limits.toml]
    if {[catch {open $path} fh]} {
        fail "cannot read $path"
    }
    set text [read $fh]
    close $fh
    if {![regexp {\[library\]\s*cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        fail "no \[library\] cells list in $path"
    }
    set cells {}
    foreach {-> name} [regexp -all -inline {"([A-Za-z0-9_]+)"} $list] {
        lappend cells $name
    }
    return $cells
}

proc fulldiff::check_cell {cell} {
    if {$cell eq ""} {
        fail "no cell given"
    }
    set cells [library_cells]
    if {$cell ni $cells} {
        fail "unknown cell '$cell'; the library holds [join $cells {, }]"
    }
}

proc fulldiff::need_source {cell path what} {
    if {![file isfile $path]} {
        fail "$cell has no $what yet ([relative $path])"
    }
}

proc fulldiff::relative {path} {
    variable root
    set r [file normalize $root]
    set p [file normalize $path]
    if {[string first "$r/" $p] == 0} {
        return [string range $p [expr {[string length $r] + 1}] end]
    }
    return $p
}

# A cell, the kit and a tool that needs HOME: xschem exits without a
# netlist and Magic crashes when HOME is missing. Returns the kit folder.
proc fulldiff::prepare {cell tool} {
    check_cell $cell
    set kit_dir [setup_env]
    need_tool $tool
    need_home
    return $kit_dir
}

# ----------------------------------------------------------------------
# Run folders and tools
# ----------------------------------------------------------------------
proc fulldiff::run_dir {name {parent ""}} {
    variable build
    if {$parent eq ""} { set parent [file join $build run] }
    set dir [file join $parent $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a program in a folder; returns its combined output, raises on a
# non-zero exit status with the last line it printed
proc fulldiff::run {dir tool args} {
    set log [file join $dir $tool.log]
    set here [pwd]
    cd $dir
    set status [catch {exec $tool {*}$args >& $log} err]
    cd $here
    set out ""
    if {[file exists $log]} {
        set fh [open $log]
        set out [read $fh]
        close $fh
    }
    if {$status} {
        # the exit reason first: a crash may leave only harmless lines
        set why [lindex [split $err \n] end]
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set why "exit status [lindex $::errorCode 2]"
        } elseif {[lindex $::errorCode 0] eq "CHILDKILLED"} {
            set why "killed by [lindex $::errorCode 2]"
        }
        set last [lindex [lsearch -all -inline -not [split [string trim $out] \n] ""] end]
        if {$last eq ""} { set last "no output" }
        fail "$tool failed in [relative $dir] ($why): $last"
    }
    return $out
}

# write text to a temporary name, then move it into place
proc fulldiff::install {src dst} {
    file mkdir [file dirname $dst]
    file copy -force $src $dst.part
    file rename -force $dst.part $dst
}

# ----------------------------------------------------------------------
# netlist CELL
# ----------------------------------------------------------------------
proc fulldiff::cmd_netlist {args} {
    variable root; variable build
    if {[llength $args] != 1} { fail "usage: fulldiff netlist CELL" }
    set cell [lindex $args 0]
    set kit_dir [prepare $cell xschem]
    set sch [file join $root xschem $cell.sch]
    need_source $cell $sch "schematic"
    set dir [run_dir netlist-$cell]
    # parallel xschem runs clash on the undo files unless undo is in memory
    run $dir xschem -n -s -q -x \
        --rcfile [file join $kit_dir libs.tech xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $dir -N $cell.spice $sch
    set out [file join $dir $cell.spice]
    if {![file isfile $out]} {
        fail "xschem wrote no netlist for $cell"
    }
    set fh [open $out]
    set text [read $fh]
    close $fh
    set re [format {^\.subckt %s(\s.*)?$} $cell]
    if {![regexp -line $re $text line]} {
        fail "xschem netlist of $cell has no .subckt $cell line"
    }
    # every cell has supplies: an empty sheet gives a .subckt with no ports
    foreach port {VDD VSS} {
        if {$port ni [lrange $line 2 end]} {
            fail "xschem netlist of $cell has no port $port"
        }
    }
    if {[regexp -line {^\*\*.*(ERROR|error)} $text]} {
        fail "xschem netlist of $cell reports an error"
    }
    set dst [file join $build netlist $cell.spice]
    install $out $dst
    puts "netlist $cell: [relative $dst]"
}

# ----------------------------------------------------------------------
# layout CELL [-out DIR]
# ----------------------------------------------------------------------
proc fulldiff::cmd_layout {args} {
    variable root; variable build
    if {[llength $args] == 3 && [lindex $args 1] eq "-out"} {
        set dest [file normalize [lindex $args 2]]
    } elseif {[llength $args] == 1} {
        set dest $build
    } else {
        fail "usage: fulldiff layout CELL \[-out DIR\]"
    }
    set cell [lindex $args 0]
    set kit_dir [prepare $cell magic]
    set src [file join $root layout $cell.tcl]
    need_source $cell $src "layout"
    set dir [run_dir layout-$cell [file join $dest run]]
    set tpl [file join $root layout template.tcl]
    set fh [open [file join $dir draw.tcl] w]
    puts $fh [string map [list @TPL@ $tpl @SRC@ $src @DIR@ $dir] {
# fixed seed: repeatable GDS for the XOR check
random seed 12345
if {[catch {
    source {@TPL@}
    source {@SRC@}
    tpl::end {@DIR@}
} err]} {
    puts "FULLDIFF-ERROR: [lindex [split $err \n] 0]"
}
quit -noprompt
}]
    close $fh
    set out [run $dir magic -dnull -noconsole \
        -rcfile [file join $kit_dir libs.tech magic ihp-sg13g2.magicrc] draw.tcl]
    if {[regexp -line {^FULLDIFF-ERROR: (.*)$} $out -> err]} {
        fail "Magic failed on layout/$cell.tcl: $err"
    }
    foreach f [list $cell.gds $cell.lef $cell.mag] {
        if {![file isfile [file join $dir $f]]} {
            fail "Magic wrote no $f for $cell"
        }
    }
    # LEF: first line names the command that made it
    set lef [file join $dir $cell.lef]
    set fh [open $lef]
    set text [read $fh]
    close $fh
    set fh [open $lef.stamped w]
    puts $fh "# $cell.lef -- written by 'fulldiff layout $cell' from layout/$cell.tcl; do not edit"
    puts -nonewline $fh $text
    close $fh
    install $lef.stamped [file join $dest lef $cell.lef]
    install [file join $dir $cell.gds] [file join $dest gds $cell.gds]
    foreach mag [glob -directory $dir *.mag] {
        install $mag [file join $dest mag [file tail $mag]]
    }
    write_site_lef [file join $dest lef fulldiff_hv_site.lef]
    puts "layout $cell: [relative [file join $dest gds $cell.gds]], [relative [file join $dest lef $cell.lef]]"
}

# The site LEF, from the template's values
proc fulldiff::write_site_lef {path} {
    variable root
    uplevel #0 [list source [file join $root layout template.tcl]]
    set tmp $path.part
    file mkdir [file dirname $path]
    set fh [open $tmp w]
    puts $fh "# fulldiff_hv_site.lef -- written by 'fulldiff layout' from layout/template.tcl; do not edit"
    puts $fh "VERSION 5.7 ;"
    puts $fh "SITE $::tpl::site_name"
    puts $fh "  CLASS CORE ;"
    puts $fh "  SYMMETRY Y ;"
    puts $fh [format "  SIZE %.3f BY %.3f ;" [::tpl::site_w] [::tpl::row_h]]
    puts $fh "END $::tpl::site_name"
    puts $fh "END LIBRARY"
    close $fh
    file rename -force $tmp $path
}

# ----------------------------------------------------------------------
# lvs CELL
# ----------------------------------------------------------------------
proc fulldiff::cmd_lvs {args} {
    variable root; variable build
    if {[llength $args] != 1} { fail "usage: fulldiff lvs CELL" }
    set cell [lindex $args 0]
    check_cell $cell
    setup_env
    need_tool signoff
    set report [file join $root build signoff fulldiff report.json]
    file delete -force $report
    set here [pwd]
    cd $root
    set status [catch {exec signoff run signoff/fulldiff.toml --only lvs 2>@1} out]
    cd $here
    if {![file isfile $report]} {
        set last [lindex [split [string trim $out] \n] end]
        fail "signoff wrote no report: $last"
    }
    set fh [open $report]
    set data [::json::json2dict [read $fh]]
    close $fh
    if {![dict exists $data checks lvs items]} {
        fail "signoff report has no lvs check"
    }
    set found 0
    set bad 0
    foreach item [dict get $data checks lvs items] {
        set name [dict get $item name]
        if {$name ne $cell && ![string match "$cell/*" $name]} { continue }
        incr found
        set st [dict get $item status]
        if {$st ne "pass"} { incr bad }
        puts "lvs $name: $st, [dict get $item text]"
    }
    if {!$found} {
        fail "signoff report has no lvs item for $cell"
    }
    if {$bad} {
        fail "lvs of $cell does not pass"
    }
}

# ----------------------------------------------------------------------
# char [-jobs N] [CELL ...]
# ----------------------------------------------------------------------
# Each cell with a file char/CELL.tcl, at every corner of the locked
# limits, its inputs driven at the levels of its [[cell]] table there
# (0 and VDD where none): one ngspice session an arc for the grid, one
# for its midpoints and one for the leakage states, spread over N
# workers.
# Writes build/char/CORNER/CELL.lib, then build/lib/LIBRARY_CORNER.lib
# from the fragments of every cell with a char file. When a run fails,
# after its arguments and tools were found good, no library of
# build/lib is left in place.
proc fulldiff::cmd_char {args} {
    variable root; variable build; variable library
    set jobs ""
    set cells {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-jobs"} {
            if {![llength $args]} { fail "usage: fulldiff char \[-jobs N\] \[CELL ...\]" }
            set args [lassign $args jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                fail "-jobs takes a whole number of at least 1, not \"$jobs\""
            }
        } elseif {[string match -* $word]} {
            fail "unknown option '$word'; usage: fulldiff char \[-jobs N\] \[CELL ...\]"
        } else {
            lappend cells $word
        }
    }
    set char_cells [lsort [lmap f [glob -nocomplain -directory [file join $root char] *.tcl] {
        set name [file rootname [file tail $f]]
        if {$name eq "grid"} { continue }
        set name
    }]]
    if {![llength $cells]} { set cells $char_cells }
    if {![llength $cells]} { fail "no cell has a char file under char/" }
    foreach cell $cells {
        check_cell $cell
        if {$cell ni $char_cells} {
            fail "$cell has no char file yet (char/$cell.tcl)"
        }
    }
    set kit_dir [setup_env]
    need_tool ngspice
    need_tool signoff
    if {$jobs eq ""} { set jobs [core_count] }

    set limits [file join $root signoff fulldiff.limits.toml]
    set limits_text [bench::read_file $limits]
    set corners [char::read_corners $limits_text]
    set outputs [lmap corner $corners {
        file join $build lib ${library}_[dict get $corner name].lib
    }]
    set started [clock milliseconds]
    if {[catch {char_run $kit_dir $cells $char_cells $limits_text $corners $jobs} \
            msg opts]} {
        # a stale library would pass for this run's
        foreach path $outputs { file delete -force $path }
        return -options $opts $msg
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach path $outputs {
        puts "char: [relative $path]"
    }
    puts [format "char: %d cells, %d corners, %.1f s on %d workers" \
        [llength $cells] [llength $corners] $seconds $jobs]
}

# cores of the machine, 1 when nproc cannot tell
proc fulldiff::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc fulldiff::char_run {kit_dir cells char_cells limits_text corners jobs} {
    variable root; variable build; variable library
    set models_dir [file join $kit_dir libs.tech ngspice models]
    set spiceinit  [bench::read_file [file join $kit_dir libs.tech ngspice .spiceinit]]
    set grid_path  [file join $root char grid.tcl]

    # cells: arcs, input levels at each corner, extracted netlist, area
    set cell_data [dict create]
    foreach cell $cells {
        set data [char::read_cell [file join $root char $cell.tcl] $grid_path]
        if {[dict get $data cell] ne $cell} {
            fail "char/$cell.tcl names the cell [dict get $data cell]"
        }
        set expressions [char::read_levels $limits_text $cell]
        set corner_levels [dict create]
        foreach corner $corners {
            dict set corner_levels [dict get $corner name] \
                [char::input_levels $data $expressions $corner]
        }
        set netlist [extract $cell]
        set ports [char::subckt_ports $netlist $cell]
        char::check_ports $data $ports
        dict set cell_data $cell [dict create data $data corner_levels $corner_levels \
            netlist $netlist ports $ports area [lef_area $cell]]
    }

    # sessions: grid and midpoints of each arc, leakage states
    set run_root [file join $build run char]
    set jobs_list {}
    set keys {}
    foreach cell $cells {
        dict with cell_data $cell {}
        foreach corner $corners {
            set cname  [dict get $corner name]
            set models [char::model_lines $corner $models_dir]
            set levels [dict get $corner_levels $cname]
            set files  [dict create .spiceinit $spiceinit $cell.spice $netlist]
            set dir [file join $run_root $cell $cname]
            file delete -force $dir
            set k 0
            foreach arc [dict get $data arcs] {
                foreach {part points} [list grid [char::grid_points $data] \
                                            mid  [char::mid_points $data]] {
                    lassign [char::arc_deck $data $corner $levels $arc $points $models \
                        $cell.spice $ports] deck expected
                    lappend jobs_list [list $deck [file join $dir arc$k-$part] $expected $files]
                    lappend keys [list $cell $cname arc $k $part]
                }
                incr k
            }
            lassign [char::static_deck $data $corner $levels $models $cell.spice $ports] \
                deck expected
            lappend jobs_list [list $deck [file join $dir static] $expected $files]
            lappend keys [list $cell $cname static]
        }
    }
    set results [bench::run_decks $jobs_list $jobs]
    set figures [dict create]
    foreach key $keys result $results {
        dict set figures $key $result
    }

    # fragments of the cells run here
    foreach cell $cells {
        dict with cell_data $cell {}
        foreach corner $corners {
            set cname [dict get $corner name]
            set fragment [char_cell $data $corner [dict get $corner_levels $cname] $area \
                [dict filter $figures script {key value} {
                    expr {[lindex $key 0] eq $cell && [lindex $key 1] eq $cname}
                }]]
            set path [file join $build char $cname $cell.lib]
            file mkdir [file dirname $path]
            bench::write_file $path.part $fragment
            file rename -force $path.part $path
        }
    }

    # libraries: every cell with a char file
    foreach corner $corners {
        set cname [dict get $corner name]
        set groups {}
        foreach cell $char_cells {
            set path [file join $build char $cname $cell.lib]
            if {![file isfile $path]} {
                fail "$cell has not been characterised at $cname; run fulldiff char $cell"
            }
            lappend groups [string trimright [bench::read_file $path] \n]
        }
        set data [char::read_cell [file join $root char [lindex $char_cells 0].tcl] $grid_path]
        set text [char::liberty_library $corner ${library}_$cname $groups \
            [dict get $data transition_ns] [dict get $data load_pf] "fulldiff char"]
        set path [file join $build lib ${library}_$cname.lib]
        file mkdir [file dirname $path]
        bench::write_file $path.part $text
        file rename -force $path.part $path
    }
}

# One cell at one corner from its sessions' figures: the cell group.
# LEVELS: the inputs' levels at the corner (char::input_levels).
proc fulldiff::char_cell {data corner levels area figures} {
    set cell  [dict get $data cell]
    set cname [dict get $corner name]
    set vdd   [dict get $corner vdd]

    # leakage states; outputs at the levels the function gives
    set static [dict get $figures [list $cell $cname static]]
    set leakage {}
    set leak_total 0.0
    set k 0
    foreach state [dict get $data states] {
        set power [dict get $static leakage_$k]
        lappend leakage [list $state $power]
        set leak_total [expr {$leak_total + $power}]
        foreach pin [dict get $data pins] {
            lassign $pin name direction function
            if {$direction ne "output"} { continue }
            set want [eval_function $function $state]
            set level [dict get $static level_[char::node $name]_$k]
            if {abs($level - ($want ? $vdd : 0.0)) > 0.1 * $vdd} {
                fail "$cell at $cname: $name is at [format %.4g $level] V with inputs\
                    {$state}, where $function gives $want"
            }
        }
        incr k
    }
    set leak_mean [expr {$leak_total / [llength $leakage]}]

    # arcs: grid tables, midpoints, input charge over the swing
    set arcs {}
    set caps [dict create]
    set errors {}
    set k 0
    foreach arc [dict get $data arcs] {
        set grid_figures [dict get $figures [list $cell $cname arc $k grid]]
        set mid_figures  [dict get $figures [list $cell $cname arc $k mid]]
        set grid [char::arc_results $grid_figures [char::grid_points $data] $corner $arc]
        set mid  [char::arc_results $mid_figures  [char::mid_points $data] $corner $arc]
        lappend errors {*}[char::midpoint_errors $grid $mid $data]
        set energy [char::energy_rows $grid $data $corner $arc $leak_mean]
        lappend arcs [list $arc $grid $energy]
        set drive [dict create [dict get $arc related] [dict get $arc edge]]
        dict for {pin edge} [dict get $arc with] { dict set drive $pin $edge }
        dict for {pin edge} $drive {
            lassign [char::pin_swing $levels $pin $vdd] low high
            set cap [char::pin_capacitance \
                [dict get $grid_figures qin_[char::node $pin]] $edge [expr {$high - $low}]]
            if {[dict exists $caps $pin $edge]} {
                set cap [char::worst $cap [dict get $caps $pin $edge]]
            }
            dict set caps $pin $edge $cap
        }
        incr k
    }
    lassign [char::worst_midpoint $errors] pct ps kind tag miss
    set summary [format "%s %s: worst between grid points is %s %s, %.2f %% and %.2f ps off" \
        $cell $cname $kind $tag $pct $ps]
    if {$miss} {
        fail "$summary, over $char::mid_pct % and $char::mid_ps ps: add grid points there"
    }
    append summary " (bound: $char::mid_pct % or $char::mid_ps ps)"
    puts "char: $summary"
    dict for {pin edges} $caps {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                fail "$cell: no arc drives $pin to $edge, so its capacitance is unmeasured"
            }
        }
    }
    return [char::liberty_cell $data $levels $arcs $caps $leakage $area]
}

# Value of a Liberty function of single pins with ! & | ^ ( )
proc fulldiff::eval_function {function levels} {
    set expression $function
    dict for {pin level} $levels {
        regsub -all "\\m$pin\\M" $expression $level expression
    }
    set expression [string map {! ! & && | || ^ ^} $expression]
    if {[regexp {[A-Za-z_]} $expression]} {
        fail "function \"$function\" names a pin with no level in {$levels}"
    }
    return [expr "($expression) ? 1 : 0"]
}

# signoff extract CELL: the netlist text that characterisation uses
proc fulldiff::extract {cell} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/fulldiff.toml $cell 2>@1} out]
    cd $here
    set path [file join $root build extracted $cell.spice]
    if {$status || ![file isfile $path]} {
        # exec appends its own line after signoff's last
        set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] \
            {^\s*(child process exited abnormally)?\s*$}]
        set last [lindex $lines end]
        if {$last eq ""} { set last "no output" }
        fail "signoff extract of $cell failed: $last"
    }
    return [bench::read_file $path]
}

# Area from the committed LEF's SIZE, um2
proc fulldiff::lef_area {cell} {
    variable root
    set path [file join $root lef $cell.lef]
    if {![file isfile $path]} {
        fail "$cell has no committed LEF ([relative $path])"
    }
    set text [bench::read_file $path]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        fail "[relative $path] has no SIZE"
    }
    return [expr {$w * $h}]
}
