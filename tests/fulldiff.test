# ----------------------------------------------------------------------
# fulldiff.test -- bad input and outputs of bin/fulldiff
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (or tclsh tests/fulldiff.test alone)
#
# Each test runs bin/fulldiff as a child process with its own
# FULLDIFF_BUILD in a scratch folder under /tmp, removed at the end of
# the file. A run gives the list {status stdout stderr}, each text
# without its last newline; paths of scratch folders are mapped to
# <build>, <dir> or <out> before the compare.

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval fd {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable program  [file join $root bin fulldiff]
    variable cases    [file join $root tests cases]
    variable scratch  ""
    variable serial   0
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
# fresh folder under the suite's scratch folder
proc fd::temp {} {
    variable scratch; variable serial
    if {$scratch eq ""} {
        close [file tempfile path /tmp/fulldiff-test-]
        file delete $path
        file mkdir $path
        set scratch $path
    }
    set dir [file join $scratch [incr serial]]
    file mkdir $dir
    return $dir
}

proc fd::read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub {\n$} $text "" text
    return $text
}

proc fd::first_line {path} {
    return [lindex [split [read_text $path] \n] 0]
}

# Run a fulldiff program with changes to the environment, a dict of
# name and value; the value <unset> removes the name. FULLDIFF_BUILD
# is a fresh folder unless given.
proc fd::run_program {program env_changes args} {
    if {![dict exists $env_changes FULLDIFF_BUILD]} {
        dict set env_changes FULLDIFF_BUILD [temp]
    }
    set saved {}
    dict for {name value} $env_changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        } else {
            dict set saved $name <unset>
        }
        if {$value eq "<unset>"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set io [temp]
    set status [catch {
        exec $program {*}$args >[file join $io stdout] 2>[file join $io stderr]
    } msg opts]
    dict for {name value} $saved {
        if {$value eq "<unset>"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    # a program that did not start or was killed fails the test
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "$program did not exit: $msg"
        }
        set status [lindex $code 2]
    }
    return [list $status \
        [read_text [file join $io stdout]] [read_text [file join $io stderr]]]
}

proc fd::run {env_changes args} {
    variable program
    return [run_program $program $env_changes {*}$args]
}

# folder whose PATH finds tclsh and nothing else
proc fd::tclsh_only_path {} {
    set dir [temp]
    file link -symbolic [file join $dir tclsh] [info nameofexecutable]
    return $dir
}

# project copy with the files bin/fulldiff reads
proc fd::project_copy {} {
    variable root
    set copy [temp]
    foreach dir {bin tcl layout xschem} {
        file copy [file join $root $dir] [file join $copy $dir]
    }
    file mkdir [file join $copy signoff]
    file copy [file join $root signoff fulldiff.limits.toml] \
        [file join $copy signoff fulldiff.limits.toml]
    return $copy
}

# Match mode "prefix": each element of the result starts with the
# expected element; an empty expected element must match an empty one,
# and the result holds no more lines than the expected element.
proc fd::match_prefix {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach want $expected got $actual {
        if {$want eq ""} {
            if {$got ne ""} { return 0 }
            continue
        }
        if {[string first $want $got] != 0} { return 0 }
        if {[llength [split $got \n]] > [llength [split $want \n]]} { return 0 }
    }
    return 1
}
customMatch prefix fd::match_prefix

# ----------------------------------------------------------------------
# 1. Usage
# ----------------------------------------------------------------------
test fulldiff-1.1 {no command} -body {
    fd::run {}
} -match prefix -result {1 {} {fulldiff: usage:}}

test fulldiff-1.2 {unknown command} -body {
    fd::run {} bogus inv_hv
} -result {1 {} {fulldiff: unknown command 'bogus'; usage: fulldiff [-kit NAME] netlist|layout|lvs CELL | char [-jobs N] [CELL ...] | breakdown [-jobs N] [-schematic] [-out FILE]}}

test fulldiff-1.3 {layout -out without DIR} -body {
    fd::run {} layout inv_hv -out
} -result {1 {} {fulldiff: usage: fulldiff layout CELL [-out DIR]}}

# ----------------------------------------------------------------------
# 2. Cells
# ----------------------------------------------------------------------
test fulldiff-2.1 {netlist of an unknown cell} -body {
    fd::run {} netlist nocell
} -match prefix -result {1 {} {fulldiff: unknown cell 'nocell'}}

test fulldiff-2.2 {layout of an unknown cell} -body {
    fd::run {} layout nocell
} -match prefix -result {1 {} {fulldiff: unknown cell 'nocell'}}

# PATH without signoff: this test cannot start the sign-off
test fulldiff-2.3 {lvs of an unknown cell} -body {
    fd::run [list PATH [fd::tclsh_only_path]] lvs nocell
} -match prefix -result {1 {} {fulldiff: unknown cell 'nocell'}}

test fulldiff-2.4 {netlist of a cell without schematic} -body {
    fd::run {} netlist tie_hv
} -result {1 {} {fulldiff: tie_hv has no schematic yet (xschem/tie_hv.sch)}}

test fulldiff-2.5 {layout of a cell without layout} -body {
    fd::run {} layout tie_hv
} -result {1 {} {fulldiff: tie_hv has no layout yet (layout/tie_hv.tcl)}}

# ----------------------------------------------------------------------
# 3. Kit and PDK_ROOT
# ----------------------------------------------------------------------
test fulldiff-3.1 {unsupported kit} -body {
    fd::run {} -kit nokit netlist inv_hv
} -result {1 {} {fulldiff: kit nokit is not supported; fulldiff draws for ihp-sg13g2 only}}

test fulldiff-3.2 {PDK_ROOT unset} -body {
    fd::run {PDK_ROOT <unset>} netlist inv_hv
} -result {1 {} {fulldiff: PDK_ROOT is not set; it must hold ihp-sg13g2}}

test fulldiff-3.3 {PDK_ROOT empty} -body {
    fd::run {PDK_ROOT {}} netlist inv_hv
} -result {1 {} {fulldiff: PDK_ROOT is not set; it must hold ihp-sg13g2}}

test fulldiff-3.4 {PDK_ROOT without the kit} -body {
    set dir [fd::temp]
    string map [list $dir <dir>] [fd::run [list PDK_ROOT $dir] netlist inv_hv]
} -result {1 {} {fulldiff: kit ihp-sg13g2 not found under PDK_ROOT=<dir>}}

# the command sets PDK itself; an inherited value must not matter
test fulldiff-3.5 {inherited PDK overridden} -body {
    set build [fd::temp]
    set result [fd::run [list PDK nokit FULLDIFF_BUILD $build] netlist inv_hv]
    string map [list $build <build>] $result
} -result {0 {netlist inv_hv: <build>/netlist/inv_hv.spice} {}}

# ----------------------------------------------------------------------
# 4. HOME
# ----------------------------------------------------------------------
test fulldiff-4.1 {empty HOME folder} -body {
    set home  [fd::temp]
    set build [fd::temp]
    set result [fd::run [list HOME $home FULLDIFF_BUILD $build] netlist inv_hv]
    set spice [file join $build netlist inv_hv.spice]
    lappend result [file isfile $spice]
    lappend result [expr {[file isfile $spice]
        && [regexp -line {^\.subckt inv_hv(\s|$)} [fd::read_text $spice]]}]
    lappend result [file isdirectory [file join $home .xschem]]
    string map [list $build <build>] $result
} -result {0 {netlist inv_hv: <build>/netlist/inv_hv.spice} {} 1 1 1}

test fulldiff-4.2 {HOME unset, netlist} -body {
    fd::run {HOME <unset>} netlist inv_hv
} -result {1 {} {fulldiff: HOME is not set}}

test fulldiff-4.3 {HOME empty, netlist} -body {
    fd::run {HOME {}} netlist inv_hv
} -result {1 {} {fulldiff: HOME is not set}}

# Magic 8.3 ends on a segmentation fault when HOME is unset
test fulldiff-4.4 {HOME unset, layout} -body {
    fd::run {HOME <unset>} layout inv_hv
} -result {1 {} {fulldiff: HOME is not set}}

# ----------------------------------------------------------------------
# 5. Tools
# ----------------------------------------------------------------------
test fulldiff-5.1 {xschem missing} -body {
    fd::run [list PATH [fd::tclsh_only_path]] netlist inv_hv
} -result {1 {} {fulldiff: xschem not found on PATH}}

test fulldiff-5.2 {magic missing} -body {
    fd::run [list PATH [fd::tclsh_only_path]] layout inv_hv
} -result {1 {} {fulldiff: magic not found on PATH}}

# ----------------------------------------------------------------------
# 6. Tool errors, in a project copy
# ----------------------------------------------------------------------
# garbled: with xschem/inv_hv.sym present xschem exits 10, silent under -q
test fulldiff-6.1 {garbled schematic} -body {
    set copy [fd::project_copy]
    file copy -force [file join $fd::cases garbled.sch] \
        [file join $copy xschem inv_hv.sch]
    fd::run_program [file join $copy bin fulldiff] {} netlist inv_hv
} -match prefix -result {1 {} {fulldiff: }}

# truncated: xschem exits 10 and prints nothing under -q
test fulldiff-6.2 {truncated schematic} -body {
    set copy  [fd::project_copy]
    set build [fd::temp]
    file copy -force [file join $fd::cases truncated.sch] \
        [file join $copy xschem inv_hv.sch]
    set result [fd::run_program [file join $copy bin fulldiff] \
        [list FULLDIFF_BUILD $build] netlist inv_hv]
    string map [list $build <build>] $result
} -result {1 {} {fulldiff: xschem failed in <build>/run/netlist-inv_hv (exit status 10): no output}}

# garbled sheet and no symbol: xschem exits 0 with an empty .subckt
test fulldiff-6.4 {garbled schematic without symbol} -body {
    set copy [fd::project_copy]
    file copy -force [file join $fd::cases garbled.sch] \
        [file join $copy xschem inv_hv.sch]
    file delete [file join $copy xschem inv_hv.sym]
    fd::run_program [file join $copy bin fulldiff] {} netlist inv_hv
} -result {1 {} {fulldiff: xschem netlist of inv_hv has no port VDD}}

test fulldiff-6.3 {layout calls an undefined procedure} -body {
    set copy [fd::project_copy]
    file copy -force [file join $fd::cases bad_layout.tcl] \
        [file join $copy layout inv_hv.tcl]
    fd::run_program [file join $copy bin fulldiff] {} layout inv_hv
} -result {1 {} {fulldiff: Magic failed on layout/inv_hv.tcl: invalid command name "undefined_procedure"}}

# ----------------------------------------------------------------------
# 7. Outputs
# ----------------------------------------------------------------------
test fulldiff-7.1 {layout into FULLDIFF_BUILD} -body {
    set build [fd::temp]
    set result [fd::run [list FULLDIFF_BUILD $build] layout inv_hv]
    set lef  [file join $build lef inv_hv.lef]
    set site [file join $build lef fulldiff_hv_site.lef]
    lappend result [file isfile [file join $build gds inv_hv.gds]]
    lappend result [expr {[file isfile $lef] ? [fd::first_line $lef] : "no LEF"}]
    lappend result [expr {[file isfile $site]
        && [regexp -line {^SITE fulldiff_hv_site$} [fd::read_text $site]]}]
    string map [list $build <build>] $result
} -result {0 {layout inv_hv: <build>/gds/inv_hv.gds, <build>/lef/inv_hv.lef} {} 1 {# inv_hv.lef -- written by 'fulldiff layout inv_hv' from layout/inv_hv.tcl; do not edit} 1}

test fulldiff-7.2 {layout -out DIR} -body {
    set build [fd::temp]
    set out   [fd::temp]
    set result [fd::run [list FULLDIFF_BUILD $build] layout inv_hv -out $out]
    lappend result [file isfile [file join $out gds inv_hv.gds]]
    lappend result [file exists [file join $build gds]]
    string map [list $out <out>] $result
} -result {0 {layout inv_hv: <out>/gds/inv_hv.gds, <out>/lef/inv_hv.lef} {} 1 0}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------
if {$fd::scratch ne ""} {
    file delete -force $fd::scratch
}
cleanupTests
