# ----------------------------------------------------------------------
# breakdown.test -- picks, flags and decks of fulldiff breakdown
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval bt {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable limits  [file join $root signoff fulldiff.limits.toml]
    variable deck    [file join $root bench cml_xor2_hbt.sp]
    variable scratch ""
    variable serial  0
    variable in_los  {0.85 0.80}
    variable conditions {
        typ_3p3V_25C   typ_3p6V_m40C  typ_3p6V_125C
        slow_3p0V_125C slow_3p6V_m40C slow_3p6V_125C
    }
    # base value of every device, by figure
    variable base {
        vce_max_v          1.0
        vbe_reverse_max_v -0.5
        vbc_forward_max_v  0.1
    }
}
source [file join $bt::root tcl bench.tcl]
source [file join $bt::root tcl char.tcl]
source [file join $bt::root tcl breakdown.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc bt::temp {} {
    variable scratch; variable serial
    if {$scratch eq ""} {
        close [file tempfile path /tmp/breakdown-test-]
        file delete $path
        file mkdir $path
        set scratch $path
    }
    set dir [file join $scratch [incr serial]]
    file mkdir $dir
    return $dir
}

# error message of a script, or "no error"
proc bt::error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# one run: base, changes, worst
proc bt::run_figures {changes} {
    variable base
    set figures [dict create]
    dict for {name value} $base {
        foreach n {1 2 3 4 5 6 7 8 9} { dict set figures ${name}_q$n $value }
    }
    dict for {name value} $changes { dict set figures $name $value }
    dict for {name value} $base {
        if {[dict exists $changes $name]} { continue }
        foreach n {1 2 3 4 5 6 7 8 9} {
            set v [dict get $figures ${name}_q$n]
            if {[string is double -strict $v] && $v > $value} { set value $v }
        }
        dict set figures $name $value
    }
    return $figures
}

# every condition and in_lo
proc bt::results {{runs {}}} {
    variable conditions; variable in_los
    set results [dict create]
    foreach condition $conditions {
        foreach in_lo $in_los {
            set changes {}
            if {[dict exists $runs [list $condition $in_lo]]} {
                set changes [dict get $runs [list $condition $in_lo]]
            }
            dict set results $condition $in_lo [run_figures $changes]
        }
    }
    return $results
}

proc bt::pick {{runs {}}} {
    variable conditions; variable in_los
    return [breakdown::pick [results $runs] $conditions $in_los]
}

proc bt::limits_text {} {
    variable limits
    return [bench::read_file $limits]
}

# limits without one row
proc bt::without_row {text row} {
    set at    [string first "name = \"$row\"" $text]
    set first [string last {[[spec]]} $text $at]
    set next  [string first {[[spec]]} $text $at]
    return [string replace $text $first [expr {$next - 1}] ""]
}

# bin/fulldiff: status, output
proc bt::fulldiff {args} {
    variable root
    set io [file join [temp] out]
    set status [catch {exec [file join $root bin fulldiff] {*}$args >& $io}]
    set fh [open $io]
    set out [string trimright [read $fh] \n]
    close $fh
    return [list $status $out]
}

# ----------------------------------------------------------------------
# 1. Limits and flags
# ----------------------------------------------------------------------
test breakdown-1.1 {Vce just past 1.4 V: over, and the verdict fails} -body {
    set picks [bt::pick {{slow_3p6V_125C 0.80} {vce_max_v_q7 1.401}}]
    list [breakdown::entry vce {*}[dict get $picks vce q7 slow_3p6V_125C]] \
         [breakdown::over_count $picks vce $bt::conditions] \
         [breakdown::breaches $picks $bt::conditions]
} -result {{1.401 over (0.80)} 1 {{Vce over 1.4 V in 1 of 54 values, worst 1.401 V on Q7 at slow_3p6V_125C, in_lo 0.80}}}

test breakdown-1.2 {Vce at exactly 1.4 V: not over, the verdict passes} -body {
    set picks [bt::pick {{slow_3p6V_125C 0.80} {vce_max_v_q7 1.4}}]
    list [breakdown::entry vce {*}[dict get $picks vce q7 slow_3p6V_125C]] \
         [breakdown::over_count $picks vce $bt::conditions] \
         [breakdown::breaches $picks $bt::conditions]
} -result {{1.400 (0.80)} 0 {}}

test breakdown-1.3 {reverse VBE just past 1.0 V fails, at 1.0 V passes} -body {
    set past [bt::pick {{typ_3p3V_25C 0.85} {vbe_reverse_max_v_q1 1.001}}]
    set at   [bt::pick {{typ_3p3V_25C 0.85} {vbe_reverse_max_v_q1 1.0}}]
    list [breakdown::entry vbe_reverse {*}[dict get $past vbe_reverse q1 typ_3p3V_25C]] \
         [breakdown::breaches $past $bt::conditions] \
         [breakdown::entry vbe_reverse {*}[dict get $at vbe_reverse q1 typ_3p3V_25C]] \
         [breakdown::breaches $at $bt::conditions]
} -result {{1.001 over (0.85)} {{reverse VBE over 1.0 V in 1 of 54 values, worst 1.001 V on Q1 at typ_3p3V_25C, in_lo 0.85}} {1.000 (0.85)} {}}

test breakdown-1.4 {forward VBC past 0.3 V: marked, no breach} -body {
    set picks [bt::pick {{typ_3p6V_m40C 0.80} {vbc_forward_max_v_q2 0.301}}]
    list [breakdown::entry vbc_forward {*}[dict get $picks vbc_forward q2 typ_3p6V_m40C]] \
         [breakdown::over_count $picks vbc_forward $bt::conditions] \
         [breakdown::breaches $picks $bt::conditions]
} -result {{0.301 over (0.80)} 1 {}}

test breakdown-1.5 {a value past its limit under the third decimal keeps its digits} -body {
    list [breakdown::format_value vce 1.4004] [breakdown::format_value vce 1.3996] \
         [breakdown::format_value vbe_reverse -0.0814]
} -result {1.4004 1.400 -0.081}

# ----------------------------------------------------------------------
# 2. Worst, both orders
# ----------------------------------------------------------------------
test breakdown-2.1 {worst in the first device, condition and in_lo} -body {
    set picks [bt::pick {
        {typ_3p3V_25C 0.85}   {vce_max_v_q1 1.3}
        {typ_3p3V_25C 0.80}   {vce_max_v_q1 1.1}
        {slow_3p6V_125C 0.80} {vce_max_v_q9 1.2}
    }]
    list [dict get $picks vce q1 typ_3p3V_25C] \
         [breakdown::worst $picks vce $bt::conditions]
} -result {{1.3 0.85} {1.3 q1 typ_3p3V_25C 0.85}}

test breakdown-2.2 {worst in the last device, condition and in_lo} -body {
    set picks [bt::pick {
        {typ_3p3V_25C 0.85}   {vce_max_v_q1 1.2}
        {slow_3p6V_125C 0.85} {vce_max_v_q9 1.1}
        {slow_3p6V_125C 0.80} {vce_max_v_q9 1.3}
    }]
    list [dict get $picks vce q9 slow_3p6V_125C] \
         [breakdown::worst $picks vce $bt::conditions]
} -result {{1.3 0.80} {1.3 q9 slow_3p6V_125C 0.80}}

test breakdown-2.3 {reverse VBE worst, both orders} -body {
    set first [bt::pick {
        {typ_3p3V_25C 0.85}   {vbe_reverse_max_v_q1 0.2}
        {slow_3p6V_125C 0.80} {vbe_reverse_max_v_q9 0.1}
    }]
    set last [bt::pick {
        {typ_3p3V_25C 0.85}   {vbe_reverse_max_v_q1 0.1}
        {slow_3p6V_125C 0.80} {vbe_reverse_max_v_q9 0.2}
    }]
    list [breakdown::worst $first vbe_reverse $bt::conditions] \
         [breakdown::worst $last vbe_reverse $bt::conditions]
} -result {{0.2 q1 typ_3p3V_25C 0.85} {0.2 q9 slow_3p6V_125C 0.80}}

# ----------------------------------------------------------------------
# 3. Missing and garbled results
# ----------------------------------------------------------------------
test breakdown-3.1 {a missing device fails} -body {
    set results [bt::results]
    dict unset results slow_3p6V_125C 0.80 vce_max_v_q5
    bt::error_of {breakdown::pick $results $bt::conditions $bt::in_los}
} -result {breakdown: condition slow_3p6V_125C, in_lo 0.80: no figure vce_max_v_q5}

test breakdown-3.2 {a missing condition fails} -body {
    set results [bt::results]
    dict unset results typ_3p6V_125C
    bt::error_of {breakdown::pick $results $bt::conditions $bt::in_los}
} -result {breakdown: no result at condition typ_3p6V_125C}

test breakdown-3.3 {a missing in_lo run fails} -body {
    set results [bt::results]
    dict unset results slow_3p0V_125C 0.80
    bt::error_of {breakdown::pick $results $bt::conditions $bt::in_los}
} -result {breakdown: condition slow_3p0V_125C has no run at in_lo 0.80}

test breakdown-3.4 {a garbled value fails} -body {
    bt::error_of {bt::pick {{typ_3p6V_m40C 0.85} {vbe_reverse_max_v_q2 0.1.2}}}
} -result {breakdown: condition typ_3p6V_m40C, in_lo 0.85: vbe_reverse_max_v_q2 is "0.1.2", not a number}

test breakdown-3.5 {a bench worst above every device fails} -body {
    bt::error_of {bt::pick {{typ_3p3V_25C 0.80} {vce_max_v 1.5}}}
} -result {breakdown: condition typ_3p3V_25C, in_lo 0.80: vce_max_v is 1.5, but the largest of Q1 to Q9 is 1.0}

# ----------------------------------------------------------------------
# 4. Limits: rows and conditions
# ----------------------------------------------------------------------
test breakdown-4.1 {the cold and hot rows: vdd, temp and in_lo} -body {
    set rows [breakdown::read_rows [bt::limits_text] $breakdown::rows]
    list $rows [breakdown::in_lo_values $rows]
} -result {{cml_xor2_hbt_vce_cold {vdd 3.6 temp -40 in_lo {0.85 0.80}} cml_xor2_hbt_vce_hot {vdd 3.6 temp 125 in_lo {0.85 0.80}}} {0.85 0.80}}

test breakdown-4.2 {limits without the hot row fail} -body {
    set text [bt::without_row [bt::limits_text] cml_xor2_hbt_vce_hot]
    bt::error_of {breakdown::read_rows $text $breakdown::rows}
} -result {breakdown: the limits have no row cml_xor2_hbt_vce_hot}

test breakdown-4.3 {a row without temp fails} -body {
    set text [string map {{vdd = 3.6, temp = -40, cl = "5f"} {vdd = 3.6, cl = "5f"}} \
        [bt::limits_text]]
    bt::error_of {breakdown::read_rows $text $breakdown::rows}
} -result {breakdown: row cml_xor2_hbt_vce_cold gives no temp in its at table}

test breakdown-4.4 {six conditions: each corner, then at each row} -body {
    set text [bt::limits_text]
    set conditions [breakdown::conditions [char::read_corners $text] \
        [breakdown::read_rows $text $breakdown::rows]]
    lmap condition $conditions {
        list [dict get $condition name] [dict get $condition process] \
             [dict get $condition vdd] [dict get $condition temp] \
             [breakdown::model_sections $condition]
    }
} -result {{typ_3p3V_25C tt 3.3 25 {mos_tt res_typ cap_typ hbt_typ dio_tt}} {typ_3p6V_m40C tt 3.6 -40 {mos_tt res_typ cap_typ hbt_typ dio_tt}} {typ_3p6V_125C tt 3.6 125 {mos_tt res_typ cap_typ hbt_typ dio_tt}} {slow_3p0V_125C ss 3.0 125 {mos_ss res_wcs cap_wcs hbt_wcs dio_ss}} {slow_3p6V_m40C ss 3.6 -40 {mos_ss res_wcs cap_wcs hbt_wcs dio_ss}} {slow_3p6V_125C ss 3.6 125 {mos_ss res_wcs cap_wcs hbt_wcs dio_ss}}}

# ----------------------------------------------------------------------
# 5. Decks
# ----------------------------------------------------------------------
test breakdown-5.1 {.param values replaced once, the rest of each line kept} -body {
    bench::set_params [join {
        {* title}
        {.param vdd    = 3.3}
        {.param cl     = 10f           $ load on each output}
        {.param a = 1 in_lo = 0.85 b = 2}
        {.param v_lo   = {in_lo * vdd}}
    } \n] {vdd 3.6 cl 5f in_lo 0.80}
} -result {* title
.param vdd    = 3.6
.param cl     = 5f           $ load on each output
.param a = 1 in_lo = 0.80 b = 2
.param v_lo   = {in_lo * vdd}}

test breakdown-5.2 {a name the deck does not set fails} -body {
    bt::error_of {bench::set_params ".param vdd = 3.3\n.param v_hi = {edge_ps}" {edge_ps 10}}
} -result {bench: the deck has no .param edge_ps}

test breakdown-5.3 {a name the deck sets twice fails} -body {
    bt::error_of {bench::set_params "* title\n.param cl = 10f\n.param cl = 30f" {cl 5f}}
} -result {bench: the deck sets .param cl on lines 2, 3}

test breakdown-5.4 {a run's deck: the bench's parameters, models, temperature and netlists} -body {
    set condition [dict create name slow_3p6V_125C vdd 3.6 temp 125]
    set text [breakdown::run_deck [bench::read_file $bt::deck] $condition 0.80 \
        {{.lib m.lib hbt_wcs}} {cml_xor2_hbt.spice bias_hbt.spice}]
    set lines [split $text \n]
    list [lrange $lines 1 5] [lsearch -all -inline -regexp $lines {^\.param (vdd|cl|in_lo|v_lo)\s}]
} -result {{{* written by fulldiff breakdown: slow_3p6V_125C, in_lo 0.80} {.lib m.lib hbt_wcs} {.temp 125} {.include cml_xor2_hbt.spice} {.include bias_hbt.spice}} {{.param vdd    = 3.6} {.param cl     = 5f           $ load on each output} {.param in_lo  = 0.80          $ input low, share of VDD} {.param v_lo   = {in_lo * vdd}}}}

# ----------------------------------------------------------------------
# 6. Report and sources
# ----------------------------------------------------------------------
test breakdown-6.1 {report: schematic named first, sections, a mark past the limit} -body {
    set text [bt::limits_text]
    set conditions [breakdown::conditions [char::read_corners $text] \
        [breakdown::read_rows $text $breakdown::rows]]
    set picks [bt::pick {{slow_3p6V_125C 0.80} {vce_max_v_q7 1.401}}]
    set info [dict create command "fulldiff breakdown -schematic" commit abc1234 \
        changed 1 netlist_kind schematic deck bench/cml_xor2_hbt.sp cl 5f \
        netlists {build/netlist/cml_xor2_hbt.spice build/netlist/bias_hbt.spice}]
    set lines [split [breakdown::report $info $conditions $bt::in_los $picks] \n]
    list [lindex $lines 0] \
         [lsearch -all -inline -regexp $lines {^## }] \
         [lsearch -inline -regexp $lines {^\| Q7 .* \| 1\.401 over \(0\.80\) \|$}] \
         [lsearch -inline -regexp $lines {^\| Vce \|}] \
         [expr {[string first "commit abc1234 with uncommitted changes" [join $lines " "]] >= 0}]
} -result {{# cml_xor2_hbt npn13G2 breakdown, schematic netlists} {{## 1. Conditions} {## 2. Vce} {## 3. Reverse VBE} {## 4. Forward VBC} {## 5. Worst values}} {| Q7 | tail | 1.000 (0.85) | 1.000 (0.85) | 1.000 (0.85) | 1.000 (0.85) | 1.000 (0.85) | 1.401 over (0.80) |} {| Vce | 1.4 | 1.401 | Q7 (tail) | slow_3p6V_125C | 0.80 | 1 of 54 |} 1}

test breakdown-6.2 {tracked files changed, untracked ones not} -body {
    list [llength [breakdown::changed_files " M tcl/bench.tcl\n?? scratch.txt\n"]] \
         [llength [breakdown::changed_files "?? scratch.txt\n"]] \
         [llength [breakdown::changed_files ""]]
} -result {1 0 0}

# ----------------------------------------------------------------------
# 7. bin/fulldiff breakdown on bad input
# ----------------------------------------------------------------------
test breakdown-7.1 {an unknown option prints the usage} -body {
    bt::fulldiff breakdown -bogus
} -result {1 {fulldiff: unknown argument '-bogus'; usage: fulldiff breakdown [-jobs N] [-schematic] [-out FILE]}}

test breakdown-7.2 {-out without FILE prints the usage} -body {
    bt::fulldiff breakdown -out
} -result {1 {fulldiff: usage: fulldiff breakdown [-jobs N] [-schematic] [-out FILE]}}

test breakdown-7.3 {a job count that is not a number} -body {
    bt::fulldiff breakdown -jobs many
} -result {1 {fulldiff: -jobs takes a whole number of at least 1, not "many"}}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------
if {$bt::scratch ne ""} {
    file delete -force $bt::scratch
}
cleanupTests
