# ----------------------------------------------------------------------
# block.test -- the routed block's scripts: route, nBuLay gaps, stream
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (or tclsh tests/block.test alone)
#
# block/route.tcl runs in OpenROAD and block/stream.tcl in Magic, each
# as a child process from the project's root, with its output folder in
# a scratch folder under /tmp, removed at the end of the file. A run
# gives {status last-line}; scratch paths are mapped to <out>, <lef>.
# Cases are in tests/cases/block.

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval blk {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases block]
    variable magicrc  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable scratch  ""
    variable serial   0
    variable outputs  {fulldiff_block.def fulldiff_block.odb fulldiff_block.rpt}
}
cd $blk::root

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc blk::temp {} {
    variable scratch; variable serial
    if {$scratch eq ""} {
        close [file tempfile path /tmp/fulldiff-block-test-]
        file delete $path
        file mkdir $path
        set scratch $path
    }
    set dir [file join $scratch [incr serial]]
    file mkdir $dir
    return $dir
}

proc blk::read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Run a program with environment changes (dict; <unset> removes a name);
# gives {status last-line-of-output}, the output kept in OUT/log
proc blk::run {env_changes out args} {
    set saved {}
    dict for {name value} $env_changes {
        dict set saved $name [expr {[info exists ::env($name)] ? $::env($name) : "<unset>"}]
        if {$value eq "<unset>"} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    set log [file join $out log]
    set status [catch { exec {*}$args >$log 2>@1 } msg opts]
    dict for {name value} $saved {
        if {$value eq "<unset>"} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { return -code error "$args did not exit: $msg" }
        set status [lindex $code 2]
    }
    set lines [split [string trimright [read_text $log] \n] \n]
    return [list $status [lindex $lines end]]
}

# route.tcl into OUT, with a stale DEF left there first
proc blk::route {out {env_changes {}}} {
    set fh [open [file join $out fulldiff_block.def] w]; puts $fh stale; close $fh
    dict set env_changes FULLDIFF_BLOCK_OUT $out
    return [run $env_changes $out openroad -no_init -no_splash -exit block/route.tcl]
}

proc blk::stream {out {env_changes {}}} {
    variable magicrc
    dict set env_changes FULLDIFF_BLOCK_OUT $out
    dict set env_changes PDK ihp-sg13g2
    return [run $env_changes $out magic -dnull -noconsole -rcfile $magicrc block/stream.tcl]
}

# outputs of route.tcl left in OUT
proc blk::left {out} {
    variable outputs
    set found {}
    foreach f $outputs {
        if {[file exists [file join $out $f]]} { lappend found $f }
    }
    return $found
}

# name = value lines of a figures report, as a dict
proc blk::figures {path} {
    set d {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+)\s*=\s*(.+)$} $line -> name value]} { dict set d $name [string trim $value] }
    }
    return $d
}

# Second source for wire length: the DEF's routed segments, summed as
# |dx| + |dy| per segment ('*' repeats the last coordinate)
proc blk::def_wire_um {path} {
    set text  [read_text $path]
    regexp {\nNETS\s+\d+\s*;(.*?)\nEND NETS} $text -> nets
    set total 0
    foreach line [split $nets \n] {
        foreach {whole points} [regexp -all -inline {(?:ROUTED|NEW)\s+\S+((?:\s+\(\s*[-0-9*]+\s+[-0-9*]+(?:\s+[0-9]+)?\s*\))+)} $line] {
            set px ""; set py ""
            foreach {p x y} [regexp -all -inline {\(\s*([-0-9*]+)\s+([-0-9*]+)} $points] {
                if {$x eq "*"} { set x $px }
                if {$y eq "*"} { set y $py }
                if {$px ne ""} { incr total [expr {abs($x - $px) + abs($y - $py)}] }
                set px $x; set py $y
            }
        }
    }
    return [expr {$total / 1000.0}]
}

# nBuLay probe: reads a placed case DEF and prints the gap counts,
# check_placement's verdict and, with MOVES, the repair
set blk::probe [file join [blk::temp] probe.tcl]
set fh [open $blk::probe w]
puts $fh {
source block/nbl.tcl
set tech $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $tech
read_lef lef/fulldiff_hv_site.lef
foreach f [lsort [glob lef/*.lef]] { if {$f ne "lef/fulldiff_hv_site.lef"} { read_lef $f } }
read_def $::env(CASE)
if {[info exists ::env(DPL)]} { detailed_placement }
set block [ord::get_db_block]
proc placed {} { expr {[catch {check_placement}] ? "refused" : "legal"} }
if {[catch {
    set line "gaps [llength [nbl::gaps $block]] in_row [llength [nbl::row_gaps $block]] check [placed]"
    if {[info exists ::env(MOVES)]} {
        append line " moved [nbl::repair $block $::env(MOVES)]"
        append line " gaps [llength [nbl::gaps $block]] check [placed]"
        set at {}
        foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
            lappend at [format %s=%.2f [$inst getName] [expr {[[$inst getBBox] xMin] / 1000.0}]]
        }
        append line " at [join $at { }]"
    }
} err]} { set line "error: $err" }
puts "probe: $line"
}
close $fh

proc blk::probe {case {moves ""} {dpl 0}} {
    variable cases; variable probe
    set env [list CASE [file join $cases $case.def]]
    if {$moves ne ""} { lappend env MOVES $moves } else { lappend env MOVES <unset> }
    if {$dpl} { lappend env DPL 1 } else { lappend env DPL <unset> }
    return [run $env [temp] openroad -no_init -no_splash -exit $probe]
}

# ----------------------------------------------------------------------
# 1. A full run: outputs, figures against a second source
# ----------------------------------------------------------------------
set blk::good [blk::temp]
set blk::good_result [blk::route $blk::good]

test block-1.1 {route.tcl places and routes the block} -body {
    list {*}[string map [list $blk::good <out>] $blk::good_result] [blk::left $blk::good]
} -result {0 {route: fulldiff_block placed and routed: <out>/fulldiff_block.def, <out>/fulldiff_block.odb, <out>/fulldiff_block.rpt} {fulldiff_block.def fulldiff_block.odb fulldiff_block.rpt}}

test block-1.2 {figures: die and utilisation against block/floorplan.tcl by hand} -body {
    set f [blk::figures [file join $blk::good fulldiff_block.rpt]]
    # die (28 + 2 x 3) x 1.44 by (6 + 2 x 1) x 5.04; 35 cells of 2.88 x 5.04
    # and one of 21.60 x 5.04 in a core of 28 x 1.44 by 6 x 5.04
    set util [expr {100.0 * (35 * 2.88 + 21.60) * 5.04 / (28 * 1.44 * 6 * 5.04)}]
    list [dict get $f die_um] [dict get $f rows] [dict get $f cells_inv_hv] \
        [dict get $f cells_diff2cmos_hv] \
        [expr {abs([dict get $f utilisation_pct] - $util) < 0.1}]
} -result {{48.96 x 40.32} 6 35 1 1}

test block-1.3 {figures: wire length within 2 % of the DEF's segments} -body {
    set f   [blk::figures [file join $blk::good fulldiff_block.rpt]]
    set def [blk::def_wire_um [file join $blk::good fulldiff_block.def]]
    set rpt [dict get $f wire_um]
    set layers 0.0
    foreach {name value} $f {
        if {[string match wire_um_* $name]} { set layers [expr {$layers + $value}] }
    }
    list [expr {$def > 100}] [expr {abs($rpt - $def) / $def < 0.02}] [expr {abs($layers - $rpt) < 0.05}]
} -result {1 1 1}

test block-1.4 {a second run gives the same DEF} -body {
    set again [blk::temp]
    blk::route $again
    set a [blk::read_text [file join $blk::good fulldiff_block.def]]
    set b [blk::read_text [file join $again fulldiff_block.def]]
    expr {$a eq $b}
} -result 1

# ----------------------------------------------------------------------
# 2. Failures: one line, no partial output
# ----------------------------------------------------------------------
test block-2.1 {a LEF folder without the site LEF} -body {
    set out [blk::temp]
    set lef [blk::temp]
    file copy lef/inv_hv.lef $lef
    set r [blk::route $out [list FULLDIFF_BLOCK_LEF $lef]]
    list {*}[string map [list $lef <lef>] $r] [blk::left $out]
} -result {1 {route: inputs: site LEF <lef>/fulldiff_hv_site.lef is missing} {}}

test block-2.2 {no technology LEF under PDK_ROOT} -body {
    set out [blk::temp]
    set r [blk::route $out [list PDK_ROOT /nonexistent]]
    list {*}$r [blk::left $out]
} -result {1 {route: inputs: technology LEF /nonexistent/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef is missing} {}}

test block-2.3 {a LEF folder with the site LEF and no cell} -body {
    set out [blk::temp]
    set lef [blk::temp]
    file copy lef/fulldiff_hv_site.lef $lef
    set r [blk::route $out [list FULLDIFF_BLOCK_LEF $lef]]
    list {*}[string map [list $lef <lef>] $r] [blk::left $out]
} -result {1 {route: inputs: no cell LEF in <lef>} {}}

test block-2.4 {a cell of the netlist with no LEF} -body {
    set out [blk::temp]
    set r [blk::route $out [list FULLDIFF_BLOCK_NETLIST $blk::cases/unknown_cell.v]]
    list {*}$r [blk::left $out]
} -result {1 {route: read_verilog: ORD-2013 instance u1 LEF master nand_hv not found.} {}}

# By hand the cells' 85 sites are 212.5 % of the 40; GPL prints 208.844 %
# (with 34 inv_hv alone it printed 170.000 %, 68 of 40, exactly); the
# difference was not traced into GPL's own area sum
test block-2.5 {too small a die for the cells} -body {
    set out [blk::temp]
    set r [blk::route $out [list FULLDIFF_BLOCK_FLOORPLAN $blk::cases/small_die.tcl]]
    list {*}$r [blk::left $out]
} -result {1 {route: global_placement: GPL-0301 Utilization 208.844 % exceeds 100%.} {}}

test block-2.6 {a garbled floorplan file} -body {
    set out [blk::temp]
    set fp  [file join $out floorplan.tcl]
    set fh [open $fp w]; puts $fh "set core_rows six\nset core_sites 24\nset margin_x_sites 3\nset margin_y_rows 1"; close $fh
    set r [blk::route $out [list FULLDIFF_BLOCK_FLOORPLAN $fp]]
    list {*}[string map [list $out <out>] $r] [blk::left $out]
} -result {1 {route: floorplan: <out>/floorplan.tcl does not set core_rows to a positive whole number} {}}

test block-2.7 {a garbled netlist} -body {
    set out [blk::temp]
    set v   [file join $out garbled.v]
    set fh [open $v w]; puts $fh "module fulldiff_block (a, y);\n  inv_hv u0 (.A(a) .Y(y)\nendmodule"; close $fh
    set r [blk::route $out [list FULLDIFF_BLOCK_NETLIST $v]]
    list [lindex $r 0] [string match {route: read_verilog: *} [lindex $r 1]] [blk::left $out]
} -result {1 1 {}}

# ----------------------------------------------------------------------
# 3. nBuLay gaps (NBL.b 1.5 um): cases in tests/cases/block
# ----------------------------------------------------------------------
# gap_row shows the rule that check_placement holds inside a row;
# gap_rows the gap across two rows that it lets through
test block-3.1 {one site apart in one row: refused by check_placement} -body {
    blk::probe gap_row
} -result {0 {probe: gaps 1 in_row 1 check refused}}

test block-3.2 {one site apart across rows: legal to check_placement, a gap here} -body {
    blk::probe gap_rows
} -result {0 {probe: gaps 1 in_row 0 check legal}}

# the detailed placer moves a cell of gap_row to the other row: the gap
# it leaves is one check_placement lets through
test block-3.2b {detailed placement on gap_row: the gap moves across rows} -body {
    blk::probe gap_row "" 1
} -result {0 {probe: gaps 1 in_row 0 check legal}}

test block-3.3 {one site apart across rows: repaired by one move} -body {
    blk::probe gap_rows 10
} -result {0 {probe: gaps 1 in_row 0 check legal moved 1 gaps 0 check legal at u0=0.00 u1=5.76}}

test block-3.4 {one site apart in one row: repaired by one move} -body {
    blk::probe gap_row 10
} -result {0 {probe: gaps 1 in_row 1 check refused moved 1 gaps 0 check legal at u0=0.00 u1=5.76}}

test block-3.4b {the left cell in the MX row, the right one fixed: the left moves} -body {
    blk::probe gap_rows_mirror 10
} -result {0 {probe: gaps 1 in_row 0 check legal moved 1 gaps 0 check legal at u0=1.44 u1=4.32}}

test block-3.4c {the left cell fixed: the right-hand cell moves} -body {
    blk::probe gap_fixed_left 10
} -result {0 {probe: gaps 1 in_row 0 check legal moved 1 gaps 0 check legal at u0=0.00 u1=5.76}}

test block-3.4d {only a two-site move closes the gap} -body {
    blk::probe gap_two_site_move 10
} -result {0 {probe: gaps 1 in_row 0 check legal moved 1 gaps 0 check legal at u0=0.00 u1=7.20 u2=5.76}}

test block-3.4e {a gap in one row bridged across rows (a notch): repaired} -body {
    blk::probe gap_notch 10
} -result {0 {probe: gaps 0 in_row 1 check refused moved 1 gaps 0 check legal at u0=0.00 u1=2.88 u2=1.44}}

test block-3.4f {a fixed block macro one site from a row cell: the row cell moves} -body {
    blk::probe gap_macro 10
} -result {0 {probe: gaps 1 in_row 1 check legal moved 1 gaps 0 check legal at m0=0.00 u0=30.24}}

test block-3.5 {two sites apart and abutting: no gap} -body {
    list [blk::probe gap_two_sites] [blk::probe abut_rows]
} -result {{0 {probe: gaps 0 in_row 0 check legal}} {0 {probe: gaps 0 in_row 0 check legal}}}

# off the site grid, so check_placement refuses both; only the gap counts
test block-3.6 {1.49 um across rows, just under NBL.b: a gap} -body {
    blk::probe gap_1p49
} -result {0 {probe: gaps 1 in_row 0 check refused}}

test block-3.7 {1.50 um across rows, at NBL.b: no gap} -body {
    blk::probe gap_1p50
} -result {0 {probe: gaps 0 in_row 0 check refused}}

test block-3.8 {repair bounded by count: no move allowed} -body {
    blk::probe gap_rows 0
} -result {0 {probe: error: 1 nBuLay gaps left after 0 moves}}

test block-3.9 {a row in an orientation the template has no rails for} -body {
    blk::probe bad_orient
} -result {0 {probe: error: row ROW_1 has orientation MY; R0 or MX expected}}

# ----------------------------------------------------------------------
# 3b. Routed gates of block/finish.tcl
# ----------------------------------------------------------------------
# the violation count runs in this tclsh; open_nets in OpenROAD
namespace eval finish {}
source [file join $blk::root block finish.tcl]

test block-3.10 {no violation listed, none counted} -body {
    finish::violations [file join $blk::cases drc_none.rpt] 0
} -result 0

test block-3.11 {one violation, just past zero} -body {
    list [catch {finish::violations [file join $blk::cases drc_one.rpt] 1} msg] \
        [string map [list $blk::cases <cases>] $msg]
} -result {1 {1 violations left by the detailed router, listed in <cases>/drc_one.rpt}}

test block-3.12 {the router's count and its report disagree, both ways} -body {
    set a [catch {finish::violations [file join $blk::cases drc_one.rpt] 0} msg_a]
    set b [catch {finish::violations [file join $blk::cases drc_none.rpt] 1} msg_b]
    string map [list $blk::cases <cases>] [list $a $msg_a $b $msg_b]
} -result {1 {the detailed router counts 0 violations, and <cases>/drc_one.rpt lists 1} 1 {the detailed router counts 1 violations, and <cases>/drc_none.rpt lists 0}}

test block-3.13 {no report, or no count from the router} -body {
    set a [catch {finish::violations /nonexistent/drc.rpt 0} msg_a]
    set b [catch {finish::violations [file join $blk::cases drc_none.rpt] ""} msg_b]
    list $a $msg_a $b $msg_b
} -result {1 {the detailed router wrote no /nonexistent/drc.rpt} 1 {the detailed router gave no violation count ()}}

test block-3.14 {open nets: a signal and a supply net with no wire} -body {
    set out [blk::temp]
    set script [file join $out open.tcl]
    set fh [open $script w]
    puts $fh {
source block/finish.tcl
set tech $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach f [list $tech lef/fulldiff_hv_site.lef lef/inv_hv.lef lef/diff2cmos_hv.lef] { read_lef $f }
read_def $::env(CASE)
puts "open: [finish::open_nets [ord::get_db_block]]"
}
    close $fh
    set unrouted [blk::run [list CASE [file join $blk::cases unrouted.def]] $out \
        openroad -no_init -no_splash -exit $script]
    set routed [blk::run [list CASE [file join $blk::good fulldiff_block.def]] $out \
        openroad -no_init -no_splash -exit $script]
    list $unrouted $routed
} -result {{0 {open: VDD n1}} {0 {open: }}}

# ----------------------------------------------------------------------
# 4. Stream: the DEF to GDS in Magic
# ----------------------------------------------------------------------
test block-4.1 {no DEF} -body {
    set out [blk::temp]
    set r [blk::stream $out]
    list {*}[string map [list $out <out>] $r] [file exists [file join $out fulldiff_block.gds]]
} -result {1 {stream: DEF <out>/fulldiff_block.def is missing} 0}

test block-4.2 {a placed cell with no GDS} -body {
    set out [blk::temp]
    set gds [blk::temp]
    file copy [file join $blk::good fulldiff_block.def] $out
    set r [blk::stream $out [list FULLDIFF_BLOCK_CELLS $gds]]
    list {*}[string map [list $gds <gds>] $r] [file exists [file join $out fulldiff_block.gds]]
} -result {1 {stream: diff2cmos_hv: <gds>/diff2cmos_hv.gds is missing} 0}

test block-4.3 {the routed DEF streamed with fresh row cells} -body {
    set cells [blk::temp]
    foreach cell {inv_hv diff2cmos_hv} {
        exec bin/fulldiff layout $cell -out $cells >/dev/null 2>@1
    }
    set r [blk::stream $blk::good [list FULLDIFF_BLOCK_CELLS [file join $cells gds]]]
    list {*}[string map [list $blk::good <out>] $r] [file size [file join $blk::good fulldiff_block.gds]]
} -match glob -result {0 {stream: fulldiff_block written: <out>/fulldiff_block.gds} [1-9]*}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------
if {$blk::scratch ne ""} {
    file delete -force $blk::scratch
}
cleanupTests
