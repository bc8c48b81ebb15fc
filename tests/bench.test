# ----------------------------------------------------------------------
# bench.test -- figures read and picked by the bench decks
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (or tclsh tests/bench.test alone)
#
# Sections 1 and 2 test tcl/bench.tcl on small strings. Sections 3 and
# 4 run ngspice: small decks of their own, then bench/dycml_xor2.sp
# with its Xdut line replaced by a stand-in from tests/cases/dycml_xor2/,
# in which PWL sources drive Y and Y_b; no kit model is loaded. Each run
# has a folder of its own in a scratch folder under /tmp, removed at the
# end of the file. Hand values are worked out in each case file.

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval bx {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable deck     [file join $root bench dycml_xor2.sp]
    variable cases    [file join $root tests cases dycml_xor2]
    variable scratch  ""
    variable serial   0
    # per-pair figures, then the worst
    variable figures_xor2 {
        swing_pct_00  droop_pct_00  delay_ps_00
        swing_pct_01  droop_pct_01  delay_ps_01
        swing_pct_10  droop_pct_10  delay_ps_10
        swing_pct_11  droop_pct_11  delay_ps_11
        swing_pct_min swing_pct_max droop_pct_max delay_ps_max
        energy_fj     energy_clk_fj
    }
    variable picks    {swing_pct_min swing_pct_max droop_pct_max delay_ps_max}
    variable figures_mcml {
        swing_pct_01  swing_pct_11  swing_pct_10  swing_pct_00
        droop_pct_01  droop_pct_11  droop_pct_10  droop_pct_00
        delay_ps_b_rise_y_rise  delay_ps_a_rise_y_fall
        delay_ps_b_fall_y_rise  delay_ps_a_fall_y_fall
        delay_ps_a_rise_y_rise  delay_ps_b_rise_y_fall
        delay_ps_a_fall_y_rise  delay_ps_b_fall_y_fall
        swing_pct_min swing_pct_max droop_pct_max delay_ps_max
        delay_lh_ps_max delay_hl_ps_max energy_fj energy_bias_fj
    }
    variable picks_mcml {
        swing_pct_01  swing_pct_11  swing_pct_10  swing_pct_00
        droop_pct_01  droop_pct_11  droop_pct_10  droop_pct_00
        swing_pct_min swing_pct_max droop_pct_max delay_ps_max
        delay_lh_ps_max delay_hl_ps_max
    }
    variable figures_bias {
        vce_q1_v vce_q2_v vce_q3_v
        vbe_reverse_q1_v vbe_reverse_q2_v vbe_reverse_q3_v
        i_mcml_ua i_hbt_ua vce_max_v vbe_reverse_max_v i_err_pct_max
    }
    variable devices_hbt {q1 q2 q3 q4 q5 q6 q7 q8 q9}
    variable figures_hbt [concat $figures_mcml {
        vce_max_v vbe_reverse_max_v vbc_forward_max_v
        iin_max_ua_a iin_max_ua_a_b iin_max_ua_b iin_max_ua_b_b iin_max_ua
    } [lmap q $devices_hbt {string cat vce_max_v_ $q}] \
      [lmap q $devices_hbt {string cat vbe_reverse_max_v_ $q}] \
      [lmap q $devices_hbt {string cat vbc_forward_max_v_ $q}]]
    variable picks_hbt {
        vce_max_v vbe_reverse_max_v vbc_forward_max_v iin_max_ua
    }
    variable figures_d2c {
        delay_lh_ps   delay_hl_ps   delay_ps_max
        dcd_ps        dcd_signed_ps
        istatic_ua_y0 istatic_ua_y1 istatic_ua_max
        energy_fj
    }
    # tolerance by unit: a factor of 2 or a 25 ps edge shift is far out
    variable tolerance {
        pct  0.02
        ps   0.5
        fj   0.1
        fc   0.05
        ff   0.02
        v    0.001
        ua   0.05
    }
}
source [file join $bx::root tcl bench.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
# fresh folder name under the suite's scratch folder, not yet made
proc bx::temp {} {
    variable scratch; variable serial
    if {$scratch eq ""} {
        close [file tempfile path /tmp/bench-test-]
        file delete $path
        file mkdir $path
        set scratch $path
    }
    return [file join $scratch [incr serial]]
}

# figures of bench/dycml_xor2.sp with a stand-in case file
proc bx::run_case {name} {
    variable deck; variable cases; variable figures_xor2
    set standin [bench::read_file [file join $cases $name]]
    set text [bench::substitute [bench::read_file $deck] $standin]
    return [bench::run_deck $text [temp] $figures_xor2]
}

# figures of another bench deck with a stand-in from its own case folder
proc bx::run_bench_case {bench name figures} {
    variable root
    set deck [file join $root bench $bench.sp]
    set standin [bench::read_file [file join $root tests cases $bench $name]]
    set text [bench::substitute [bench::read_file $deck] $standin]
    return [bench::run_deck $text [temp] $figures]
}

# text of a bench deck with .param values set where the deck sets them
proc bx::read_deck_with {bench values} {
    variable root
    set deck [bench::read_file [file join $root bench $bench.sp]]
    return [bench::set_params $deck $values]
}

# bench/c1_charge.sp with its two MOS capacitor lines replaced by a
# stand-in from tests/cases/c1_charge/
proc bx::run_c1_case {name} {
    variable root
    set deck [bench::read_file [file join $root bench c1_charge.sp]]
    set standin [bench::read_file [file join $root tests cases c1_charge $name]]
    set lines {}
    set replaced 0
    foreach line [split $deck \n] {
        if {[regexp -nocase {^XC1[gc]\s} $line]} {
            if {!$replaced} { lappend lines $standin }
            incr replaced
            continue
        }
        lappend lines $line
    }
    if {$replaced != 2} { error "c1_charge.sp: $replaced capacitor lines, not 2" }
    set names {}
    foreach kind {gate chan ref} {
        foreach v {1p6 1p8 2p0 2p2 2p4} { lappend names q_${kind}_fc_$v c_${kind}_ff_$v }
    }
    return [bench::run_deck [join $lines \n] [temp] $names]
}

# named figures only
proc bx::pick {figures names} {
    return [dict filter $figures script {name value} {
        expr {$name in $names}
    }]
}

# error message of a script with scratch paths as <dir>, or "no error"
proc bx::error_of {script} {
    variable scratch
    if {![catch {uplevel 1 $script} msg]} {
        return "no error"
    }
    if {$scratch ne ""} {
        regsub -all "[string map {. \\.} $scratch]/\[0-9\]+" $msg <dir> msg
    }
    return $msg
}

# Match mode "figures": the same names, each value within the tolerance
# of the unit in its name; names without a known unit compare exactly.
proc bx::match_figures {expected actual} {
    variable tolerance
    if {[catch {dict size $actual} size] || $size != [dict size $expected]} {
        return 0
    }
    dict for {name want} $expected {
        if {![dict exists $actual $name]} { return 0 }
        set got [dict get $actual $name]
        set limit 0
        dict for {unit value} $tolerance {
            if {$unit in [split $name _]} { set limit $value }
        }
        if {![string is double -strict $got] || abs($got - $want) > $limit} {
            return 0
        }
    }
    return 1
}
customMatch figures bx::match_figures

# Match mode "close": the same names, each within 0.01 of its value in
# any unit; the converter's stand-ins cross at PWL corners, where
# ngspice puts its steps, and it printed their hand values exactly
proc bx::match_close {expected actual} {
    if {[catch {dict size $actual} size] || $size != [dict size $expected]} {
        return 0
    }
    dict for {name want} $expected {
        if {![dict exists $actual $name]} { return 0 }
        set got [dict get $actual $name]
        if {![string is double -strict $got] || abs($got - $want) > 0.01} {
            return 0
        }
    }
    return 1
}
customMatch close bx::match_close

# small ngspice deck: a resistor, and a .control section that solves
# its operating point, then runs the lines given
proc bx::small_deck {lines} {
    set head "* small deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop"
    return "$head\n[join $lines \n]\n.endc\n.end\n"
}

# ----------------------------------------------------------------------
# 1. bench::read_figures
# ----------------------------------------------------------------------
test bench-1.1 {figure lines and .meas results in ngspice output} -body {
    bench::read_figures [join {
        {Circuit: * dycml_xor2 -- bench}
        {y_v_0               =  2.310000e+00}
        {energy_vdd_j_0      =  0.00000e+00 from=  3.75000e-09 to=  6.25000e-09}
        {delay_ps_max = 1.23e-10}
        {droop_pct_max = -4.5}
        {swing_pct_min = 12}
        {energy_fj = .5}
        {energy_clk_fj = 3E+02}
        {swing_pct_max = 30 fJ}
        {2x = 3}
        {ngspice-45 done}
    } \n]
} -result {y_v_0 2.310000e+00 energy_vdd_j_0 0.00000e+00 delay_ps_max 1.23e-10 droop_pct_max -4.5 swing_pct_min 12 energy_fj .5 energy_clk_fj 3E+02}

test bench-1.1b {a failed .meas result} -body {
    bx::error_of {bench::read_figures "swing_pct_min = 20\nq_gate_fc_1p6       =   failed\n"}
} -result {bench: measurement q_gate_fc_1p6 failed}

test bench-1.2 {a name printed twice with one value} -body {
    bench::read_figures "delay_ps_max = 175\ndelay_ps_max = 1.75e2\n"
} -result {delay_ps_max 175}

test bench-1.3 {a name printed twice with two values} -body {
    bx::error_of {bench::read_figures "swing_pct_min = 20\nswing_pct_min = 21\n"}
} -result {bench: figure swing_pct_min printed twice, as 20 and 21}

test bench-1.4 {bench error line} -body {
    bx::error_of {
        bench::read_figures "swing_pct_00 = 30\nbench error: a measurement of pair 2 (0 to 3: 00 01 10 11) failed\n"
    }
} -result {bench: output holds "bench error: a measurement of pair 2 (0 to 3: 00 01 10 11) failed"}

test bench-1.5 {non-number and missing name left out} -body {
    bench::read_figures "delay_ps_max = nan\ndroop_pct_max = \nswing_pct_min = 20\n"
} -result {swing_pct_min 20}

# ----------------------------------------------------------------------
# 2. bench::substitute
# ----------------------------------------------------------------------
test bench-2.1 {one-line Xdut, header after the title} -body {
    bench::substitute "* title\nV1 A 0 1\nXdut A Y cell\nC1 Y 0 1f\n.end\n" \
        "Vy Y 0 1\nVy_b Y_b 0 1\n" ".param cl=20f"
} -result "* title\n.param cl=20f\nV1 A 0 1\nVy Y 0 1\nVy_b Y_b 0 1\nC1 Y 0 1f\n.end\n"

test bench-2.2 {Xdut with continuation lines, no header} -body {
    bench::substitute "* title\nxDUT A B\n+ Y Y_b\n+ cell\n+\nC1 Y 0 1f\n+ \n.end" \
        "Vy Y 0 1"
} -result "* title\nVy Y 0 1\nC1 Y 0 1f\n+ \n.end"

test bench-2.3 {deck with no Xdut line} -body {
    bx::error_of {
        bench::substitute "* Xdut in the title\n* Xdut A Y cell\nXdut2 A Y cell\n.end\n" "Vy Y 0 1"
    }
} -result {bench: deck has no Xdut line}

test bench-2.4 {deck with two Xdut lines} -body {
    bx::error_of {
        bench::substitute "* title\nXdut A Y cell\nxdut B Y_b cell\n.end\n" "Vy Y 0 1"
    }
} -result {bench: deck has 2 Xdut lines, lines 2, 3}

test bench-2.5 {header sets a .param the deck sets again} -body {
    bx::error_of {
        bench::substitute "* title\n.param vdd    = 3.3   \$ supply\nXdut A Y cell\n.end\n" \
            "Vy Y 0 1" ".param VDD=2.5"
    }
} -result {bench: header sets vdd, which the deck sets again on line 2; ngspice keeps the deck's value}

test bench-2.6 {the dycml_xor2 deck with the nominal stand-in} -body {
    set deck    [bench::read_file $bx::deck]
    set standin [bench::read_file [file join $bx::cases nominal.sp]]
    set lines   [split [bench::substitute $deck $standin] \n]
    list [llength [lsearch -all -regexp $lines {^Xdut\s}]] \
         [llength [lsearch -all -regexp $lines {^Vy\s}]] \
         [llength [lsearch -all -regexp $lines {^Cy\s}]] \
         [expr {[llength $lines] - [llength [split $deck \n]]
                - [llength [split [string trimright $standin \n] \n]] + 1}]
} -result {0 1 1 0}

# ----------------------------------------------------------------------
# 3. bench::run_deck on small decks
# ----------------------------------------------------------------------
test bench-3.1 {ngspice not on PATH} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [bx::temp]
    file mkdir $::env(PATH)
} -body {
    bx::error_of {bench::run_deck [bx::small_deck {}] [bx::temp] {}}
} -cleanup {
    set ::env(PATH) $saved_path
} -result {bench: ngspice not found on PATH}

test bench-3.2 {figures printed, each in the dict} -body {
    bench::run_deck [bx::small_deck {
        {echo "delay_ps_max = 175"}
        {echo "energy_fj = 1.5e-3"}
    }] [bx::temp] {delay_ps_max energy_fj}
} -result {delay_ps_max 175 energy_fj 1.5e-3}

test bench-3.3 {expected figure missing} -body {
    bx::error_of {
        bench::run_deck [bx::small_deck {
            {echo "delay_ps_max = 175"}
        }] [bx::temp] {delay_ps_max energy_fj}
    }
} -result {bench: ngspice in <dir> printed no figure energy_fj}

test bench-3.4 {expected figure not a number} -body {
    bx::error_of {
        bench::run_deck [bx::small_deck {
            {echo "delay_ps_max = nan"}
        }] [bx::temp] {delay_ps_max}
    }
} -result {bench: ngspice in <dir> printed delay_ps_max as "nan", not a number}

test bench-3.5 {bench error line, exit status 1} -body {
    bx::error_of {
        bench::run_deck [bx::small_deck {
            {echo "delay_ps_max = 175"}
            {echo "bench error: no supply voltage"}
            {quit 1}
        }] [bx::temp] {delay_ps_max}
    }
} -result {bench: ngspice in <dir> printed "bench error: no supply voltage" (exit status 1)}

test bench-3.6 {run folder not empty} -body {
    set dir [bx::temp]
    file mkdir $dir
    close [open [file join $dir .spiceinit] w]
    bx::error_of {bench::run_deck [bx::small_deck {}] $dir {}}
} -result {bench: run folder <dir> is not empty}

# a bounded loop of about 400 s, stopped at the limit
test bench-3.7 {time limit} -setup {
    set saved_limit $bench::time_limit_s
    set bench::time_limit_s 1
} -body {
    bx::error_of {
        bench::run_deck [bx::small_deck {
            {let count = 0}
            {while count < 10000000}
            {let count = count + 1}
            end
            {echo "count = $&count"}
        }] [bx::temp] {count}
    }
} -cleanup {
    set bench::time_limit_s $saved_limit
} -match glob -result {bench: ngspice in <dir> ended with a kill at the time limit of 1 s: *}

# ----------------------------------------------------------------------
# 4. bench/dycml_xor2.sp with stand-ins
# ----------------------------------------------------------------------
test bench-4.1 {nominal: every figure} -body {
    bx::pick [bx::run_case nominal.sp] $bx::figures_xor2
} -match figures -result {
    swing_pct_00  30   droop_pct_00  2   delay_ps_00  175
    swing_pct_01  25   droop_pct_01  3   delay_ps_01  225
    swing_pct_10  35   droop_pct_10  1   delay_ps_10  125
    swing_pct_11  20   droop_pct_11  4   delay_ps_11  275
    swing_pct_min 20   swing_pct_max 35  droop_pct_max 4  delay_ps_max 275
    energy_fj     0    energy_clk_fj 0
}

test bench-4.2 {swapped sense: the wrong output low gives a small swing} -body {
    bx::pick [bx::run_case swapped.sp] $bx::figures_xor2
} -match figures -result {
    swing_pct_00  2    droop_pct_00  30  delay_ps_00  175
    swing_pct_01  3    droop_pct_01  25  delay_ps_01  225
    swing_pct_10  1    droop_pct_10  35  delay_ps_10  125
    swing_pct_11  4    droop_pct_11  20  delay_ps_11  275
    swing_pct_min 1    swing_pct_max 4   droop_pct_max 35 delay_ps_max 275
    energy_fj     0    energy_clk_fj 0
}

test bench-4.3 {swing of 14.9 % in pair 10: least swing under 15} -body {
    set figures [bx::run_case swing_14p9.sp]
    set result [bx::pick $figures {swing_pct_10 swing_pct_min swing_pct_max}]
    dict set result under_15 [expr {[dict get $figures swing_pct_min] < 15}]
    return $result
} -match figures -result {
    swing_pct_10 14.9  swing_pct_min 14.9  swing_pct_max 30  under_15 1
}

test bench-4.4 {worst picks: least swing first, the others last} -body {
    bx::pick [bx::run_case ascending.sp] $bx::picks
} -match figures -result {
    swing_pct_min 18   swing_pct_max 30   droop_pct_max 4   delay_ps_max 275
}

test bench-4.5 {worst picks: least swing last, the others first} -body {
    bx::pick [bx::run_case descending.sp] $bx::picks
} -match figures -result {
    swing_pct_min 18   swing_pct_max 30   droop_pct_max 4   delay_ps_max 275
}

test bench-4.6 {energy: mean over the pairs, clock share apart} -body {
    bx::pick [bx::run_case energy.sp] {energy_fj energy_clk_fj}
} -match figures -result {
    energy_fj     2887.376
    energy_clk_fj 825.0
}

# hand value 1089 fJ; within 0.5 %, as ngspice integrates the 50 ps
# edge in steps of up to 5 ps (it printed 1092.37)
test bench-4.6b {energy: a 100 fF clock load counts its charge once} -body {
    set figures [bx::run_case clock_load.sp]
    lmap name {energy_fj energy_clk_fj} {
        expr {abs([dict get $figures $name] / 1089.0 - 1.0) < 0.005}
    }
} -result {1 1}

test bench-4.7 {outputs stuck at VDD in pair 10: measurement fails} -body {
    bx::error_of {bx::run_case stuck.sp}
} -result {bench: ngspice in <dir> printed "bench error: a measurement of pair 2 (0 to 3: 00 01 10 11) failed" (exit status 1)}

test bench-4.8 {garbled stand-in, line dropped by ngspice} -body {
    bx::error_of {bx::run_case garbled_dropped.sp}
} -result {bench: ngspice in <dir> reported an error: Warning: 'rleak y 0' is not a valid resistor instance line, ignored!}

test bench-4.9 {garbled stand-in, run stopped by ngspice} -body {
    bx::error_of {bx::run_case garbled_stopped.sp}
} -match glob -result {bench: ngspice in <dir> ended with exit status 1: Error on line * cleak y 0 ten_ff}

test bench-4.10 {missing stand-in file} -body {
    string map [list $bx::cases <cases>] [bx::error_of {bx::run_case no_such_standin.sp}]
} -result {bench: no file <cases>/no_such_standin.sp}

# ----------------------------------------------------------------------
# 5. bench/c1_charge.sp with ideal capacitors
# ----------------------------------------------------------------------
test bench-5.1 {c1_charge: charge and Q/VC1 of ideal capacitors} -body {
    bx::pick [bx::run_c1_case ideal.sp] {
        q_gate_fc_1p6 q_gate_fc_2p4 c_gate_ff_2p0
        q_chan_fc_1p6 q_chan_fc_2p4 c_chan_ff_2p0 c_ref_ff_2p0
    }
} -match figures -result {
    q_gate_fc_1p6 32.0
    q_gate_fc_2p4 48.0
    c_gate_ff_2p0 20.0
    q_chan_fc_1p6 48.0
    q_chan_fc_2p4 72.0
    c_chan_ff_2p0 30.0
    c_ref_ff_2p0  10.0
}

test bench-5.2 {c1_charge: garbled capacitor line fails} -body {
    bx::error_of {bx::run_c1_case garbled.sp}
} -match glob -result {bench: ngspice in <dir> *}

test bench-5.3 {c1_charge: missing stand-in file fails} -body {
    regsub {/\S+/tests/} [bx::error_of {bx::run_c1_case no_such.sp}] {<root>/tests/}
} -result {bench: no file <root>/tests/cases/c1_charge/no_such.sp}

# ----------------------------------------------------------------------
# 6. bench/mcml_xor2.sp with stand-ins
# ----------------------------------------------------------------------
test bench-6.1 {mcml nominal: every figure} -body {
    bx::pick [bx::run_bench_case mcml_xor2 nominal.sp $bx::figures_mcml] $bx::figures_mcml
} -match figures -result {
    swing_pct_01 30  swing_pct_11 24  swing_pct_10 33  swing_pct_00 20
    droop_pct_01  3  droop_pct_11  2  droop_pct_10  4  droop_pct_00  2
    delay_ps_b_rise_y_rise 155.000  delay_ps_a_rise_y_fall 233.824
    delay_ps_b_fall_y_rise 118.636  delay_ps_a_fall_y_fall 328.061
    delay_ps_a_rise_y_rise 168.750  delay_ps_b_rise_y_fall 161.538
    delay_ps_a_fall_y_rise 225.980  delay_ps_b_fall_y_fall 104.592
    swing_pct_min 20  swing_pct_max 35  droop_pct_max 4  delay_ps_max 328.061
    delay_lh_ps_max 225.980  delay_hl_ps_max 328.061
    energy_fj 2475  energy_bias_fj 825
}

test bench-6.2 {mcml worst picks: least swing first, the others last} -body {
    bx::pick [bx::run_bench_case mcml_xor2 ascending.sp $bx::figures_mcml] $bx::picks_mcml
} -match figures -result {
    swing_pct_01 22  swing_pct_11 23   swing_pct_10 24  swing_pct_00 25
    droop_pct_01 3   droop_pct_11 2.5  droop_pct_10 2   droop_pct_00 3.5
    swing_pct_min 22  swing_pct_max 29  droop_pct_max 3.5  delay_ps_max 273.020
    delay_lh_ps_max 248.232  delay_hl_ps_max 273.020
}

test bench-6.3 {mcml worst picks: least swing last, the others first} -body {
    bx::pick [bx::run_bench_case mcml_xor2 descending.sp $bx::figures_mcml] $bx::picks_mcml
} -match figures -result {
    swing_pct_01 23   swing_pct_11 24  swing_pct_10 25   swing_pct_00 22
    droop_pct_01 3.5  droop_pct_11 3   droop_pct_10 2.5  droop_pct_00 2
    swing_pct_min 22  swing_pct_max 29  droop_pct_max 3.5  delay_ps_max 291.216
    delay_lh_ps_max 291.216  delay_hl_ps_max 251.733
}

test bench-6.4 {mcml swing of 14.9 % in pair 11: least swing under 15} -body {
    set figures [bx::run_bench_case mcml_xor2 swing_14p9.sp $bx::figures_mcml]
    set result [bx::pick $figures {swing_pct_11 swing_pct_min swing_pct_max}]
    dict set result under_15 [expr {[dict get $figures swing_pct_min] < 15}]
    return $result
} -match figures -result {
    swing_pct_11 14.9  swing_pct_min 14.9  swing_pct_max 35  under_15 1
}

test bench-6.5 {mcml droop keeps its sign when every high output is above VDD} -body {
    bx::pick [bx::run_bench_case mcml_xor2 negative_droop.sp $bx::figures_mcml] \
        {droop_pct_01 droop_pct_11 droop_pct_10 droop_pct_00 droop_pct_max}
} -match figures -result {
    droop_pct_01 -0.10  droop_pct_11 -0.60  droop_pct_10 -0.20  droop_pct_00 -0.15
    droop_pct_max -0.10
}

test bench-6.6 {mcml energy: mean over the steps, bias share apart} -body {
    bx::pick [bx::run_bench_case mcml_xor2 energy.sp $bx::figures_mcml] {energy_fj energy_bias_fj}
} -match figures -result {
    energy_fj 4537.5  energy_bias_fj 825
}

test bench-6.7 {mcml outputs of the wrong sense: the crossing falls in a later step} -body {
    bx::error_of {bx::run_bench_case mcml_xor2 swapped.sp $bx::figures_mcml}
} -result {bench: ngspice in <dir> printed "bench error: step 0 (0 to 7: 01 11 10 00 10 11 01 00) crosses only after its step" (exit status 1)}

test bench-6.8 {mcml outputs stuck after step 6: measurement fails} -body {
    bx::error_of {bx::run_bench_case mcml_xor2 stuck.sp $bx::figures_mcml}
} -result {bench: ngspice in <dir> printed "bench error: a measurement of step 6 (0 to 7: 01 11 10 00 10 11 01 00) failed" (exit status 1)}

test bench-6.9 {mcml output of step 2 crossing after the step} -body {
    bx::error_of {bx::run_bench_case mcml_xor2 late.sp $bx::figures_mcml}
} -result {bench: ngspice in <dir> printed "bench error: step 1 (0 to 7: 01 11 10 00 10 11 01 00) crosses only after its step" (exit status 1)}

test bench-6.10 {mcml garbled stand-in, line dropped by ngspice} -body {
    bx::error_of {bx::run_bench_case mcml_xor2 garbled_dropped.sp $bx::figures_mcml}
} -result {bench: ngspice in <dir> reported an error: Warning: 'rleak y 0' is not a valid resistor instance line, ignored!}

test bench-6.11 {mcml deck without its bias cell fails} -body {
    bx::error_of {bx::run_bench_case mcml_xor2 no_bias.sp $bx::figures_mcml}
} -match glob -result {bench: ngspice in <dir> *}

test bench-6.12 {mcml missing stand-in file} -body {
    regsub {/\S+/tests/} [bx::error_of {bx::run_bench_case mcml_xor2 no_such.sp {}}] {<root>/tests/}
} -result {bench: no file <root>/tests/cases/mcml_xor2/no_such.sp}

# ----------------------------------------------------------------------
# 7. bench/bias.sp with stand-ins
# ----------------------------------------------------------------------
test bench-7.1 {bias nominal: worst Vce in Q1, worst reverse VBE in Q3, worst current in the second} -body {
    bx::pick [bx::run_bench_case bias nominal.sp $bx::figures_bias] $bx::figures_bias
} -match figures -result {
    vce_q1_v 1.2   vce_q2_v 0.8   vce_q3_v 0.7
    vbe_reverse_q1_v 0   vbe_reverse_q2_v 0.18   vbe_reverse_q3_v 0.25
    i_mcml_ua 130  i_hbt_ua 600
    vce_max_v 1.2  vbe_reverse_max_v 0.25  i_err_pct_max 20
}

test bench-7.2 {bias reversed: worst Vce in Q3, worst reverse VBE and current in the first} -body {
    bx::pick [bx::run_bench_case bias reversed.sp $bx::figures_bias] $bx::figures_bias
} -match figures -result {
    vce_q1_v 0.8   vce_q2_v 1.25  vce_q3_v 1.3
    vbe_reverse_q1_v 0.25  vbe_reverse_q2_v 0  vbe_reverse_q3_v 0.1
    i_mcml_ua 161  i_hbt_ua 550
    vce_max_v 1.3  vbe_reverse_max_v 0.25  i_err_pct_max 15
}

test bench-7.3 {bias middle: worst Vce and reverse VBE both in Q2} -body {
    bx::pick [bx::run_bench_case bias middle.sp $bx::figures_bias] $bx::figures_bias
} -match figures -result {
    vce_q1_v 0.75  vce_q2_v 1.2   vce_q3_v 0.65
    vbe_reverse_q1_v 0.05  vbe_reverse_q2_v 0.2  vbe_reverse_q3_v 0.12
    i_mcml_ua 147  i_hbt_ua 600
    vce_max_v 1.2  vbe_reverse_max_v 0.2  i_err_pct_max 20
}

test bench-7.4 {bias Vce just past 1.4 V} -body {
    set figures [bx::run_bench_case bias vce_1p41.sp $bx::figures_bias]
    set result [bx::pick $figures {vce_max_v}]
    dict set result over_1p4 [expr {[dict get $figures vce_max_v] > 1.4}]
    return $result
} -match figures -result {
    vce_max_v 1.41  over_1p4 1
}

test bench-7.5 {bias that did not start: the bench stops} -body {
    bx::error_of {bx::run_bench_case bias not_started.sp $bx::figures_bias}
} -result {bench: ngspice in <dir> printed "bench error: a tail current is under half its design value; the bias did not start" (exit status 1)}

test bench-7.6 {bias stand-in without the probed net e2 fails} -body {
    bx::error_of {bx::run_bench_case bias no_e2.sp $bx::figures_bias}
} -result {bench: ngspice in <dir> printed "bench error: a device voltage was not measured" (exit status 1)}

test bench-7.7 {bias stand-in without the probed net p fails} -body {
    bx::error_of {bx::run_bench_case bias no_p.sp $bx::figures_bias}
} -result {bench: ngspice in <dir> printed "bench error: a device voltage was not measured" (exit status 1)}

test bench-7.8 {bias missing stand-in file} -body {
    regsub {/\S+/tests/} [bx::error_of {bx::run_bench_case bias no_such.sp {}}] {<root>/tests/}
} -result {bench: no file <root>/tests/cases/bias/no_such.sp}

# ----------------------------------------------------------------------
# 8. bench/cml_xor2_hbt.sp with stand-ins
# ----------------------------------------------------------------------
test bench-8.1 {hbt nominal: every figure; worst Vce first, reverse VBE and current last} -body {
    bx::pick [bx::run_bench_case cml_xor2_hbt nominal.sp $bx::figures_hbt] $bx::figures_hbt
} -match figures -result {
    swing_pct_01 30  swing_pct_11 24  swing_pct_10 33  swing_pct_00 20
    droop_pct_01  3  droop_pct_11  2  droop_pct_10  4  droop_pct_00  2
    delay_ps_b_rise_y_rise 155.000  delay_ps_a_rise_y_fall 233.824
    delay_ps_b_fall_y_rise 118.636  delay_ps_a_fall_y_fall 328.061
    delay_ps_a_rise_y_rise 168.750  delay_ps_b_rise_y_fall 161.538
    delay_ps_a_fall_y_rise 225.980  delay_ps_b_fall_y_fall 104.592
    swing_pct_min 20  swing_pct_max 35  droop_pct_max 4  delay_ps_max 328.061
    delay_lh_ps_max 225.980  delay_hl_ps_max 328.061
    energy_fj 3300  energy_bias_fj 825
    vce_max_v_q1 1.301  vce_max_v_q2 1.067  vce_max_v_q3 0.817
    vce_max_v_q4 0.784  vce_max_v_q5 0.6    vce_max_v_q6 0.85
    vce_max_v_q7 0.68   vce_max_v_q8 0.6    vce_max_v_q9 0.59
    vbe_reverse_max_v_q1 -0.605  vbe_reverse_max_v_q2 -0.605
    vbe_reverse_max_v_q3 -0.355  vbe_reverse_max_v_q4 -0.355
    vbe_reverse_max_v_q5 -0.8    vbe_reverse_max_v_q6 -0.81
    vbe_reverse_max_v_q7 -0.88   vbe_reverse_max_v_q8 -0.405
    vbe_reverse_max_v_q9 0.095
    vbc_forward_max_v_q1 0.825  vbc_forward_max_v_q2 1.155
    vbc_forward_max_v_q3 1.155  vbc_forward_max_v_q4 0.792
    vbc_forward_max_v_q5 0.5    vbc_forward_max_v_q6 0.45
    vbc_forward_max_v_q7 0.2    vbc_forward_max_v_q8 0.3
    vbc_forward_max_v_q9 0.3
    vce_max_v 1.301  vbe_reverse_max_v 0.095  vbc_forward_max_v 1.155
    iin_max_ua_a 5  iin_max_ua_a_b 7  iin_max_ua_b 3  iin_max_ua_b_b 9
    iin_max_ua 9
}

test bench-8.2 {hbt reversed: worst Vce and VBC last, reverse VBE and current first} -body {
    set figures [bx::run_bench_case cml_xor2_hbt reversed.sp $bx::figures_hbt]
    bx::pick $figures [concat $bx::picks_hbt {
        vce_max_v_q1 vce_max_v_q5 vce_max_v_q9
        vbe_reverse_max_v_q1 vbe_reverse_max_v_q2 vbe_reverse_max_v_q6
        vbe_reverse_max_v_q9 vbc_forward_max_v_q8 vbc_forward_max_v_q9
        iin_max_ua_a iin_max_ua_b_b
    }]
} -match figures -result {
    vce_max_v_q1 1.034  vce_max_v_q5 1.3  vce_max_v_q9 1.35
    vbe_reverse_max_v_q1 0.095  vbe_reverse_max_v_q2 -0.4
    vbe_reverse_max_v_q6 -0.05  vbe_reverse_max_v_q9 -0.395
    vbc_forward_max_v_q8 0.905  vbc_forward_max_v_q9 1.4
    iin_max_ua_a 9  iin_max_ua_b_b 5
    vce_max_v 1.35  vbe_reverse_max_v 0.095  vbc_forward_max_v 1.4  iin_max_ua 9
}

test bench-8.3 {hbt each gated figure just past its row} -body {
    set figures [bx::run_bench_case cml_xor2_hbt past_limits.sp $bx::figures_hbt]
    set result [bx::pick $figures {
        swing_pct_00 droop_pct_11 delay_ps_a_rise_y_fall
        swing_pct_min swing_pct_max droop_pct_max delay_ps_max
        vce_max_v_q7 vbe_reverse_max_v_q8 vce_max_v vbe_reverse_max_v iin_max_ua
    }]
    set past 0
    foreach {name op limit} {
        swing_pct_min < 15  swing_pct_max > 20  droop_pct_max > 5  delay_ps_max > 600
        vce_max_v > 1.4  vbe_reverse_max_v > 1.0  iin_max_ua > 20
    } {
        incr past [expr [list [dict get $figures $name] $op $limit]]
    }
    dict set result rows_past $past
    return $result
} -match figures -result {
    swing_pct_00 14.9  droop_pct_11 5.1  delay_ps_a_rise_y_fall 601
    swing_pct_min 14.9  swing_pct_max 20.1  droop_pct_max 5.1  delay_ps_max 601
    vce_max_v_q7 1.41  vbe_reverse_max_v_q8 1.01
    vce_max_v 1.41  vbe_reverse_max_v 1.01  iin_max_ua 20.1
    rows_past 7
}

test bench-8.4 {hbt forward VBC just past the 0.3 V stretch row} -body {
    set figures [bx::run_bench_case cml_xor2_hbt vbc_0p31.sp $bx::figures_hbt]
    set result [bx::pick $figures {vbc_forward_max_v_q1 vbc_forward_max_v_q7 vbc_forward_max_v}]
    dict set result over_0p3 [expr {[dict get $figures vbc_forward_max_v] > 0.3}]
    return $result
} -match figures -result {
    vbc_forward_max_v_q1 0.29  vbc_forward_max_v_q7 0.31  vbc_forward_max_v 0.31  over_0p3 1
}

test bench-8.4b {hbt outputs stuck after step 6: the measurement of step 7 fails} -body {
    bx::error_of {bx::run_bench_case cml_xor2_hbt stuck.sp $bx::figures_hbt}
} -result {bench: ngspice in <dir> printed "bench error: a measurement of step 6 (0 to 7: 01 11 10 00 10 11 01 00) failed" (exit status 1)}

test bench-8.5 {hbt stand-in without the net el: its devices are not measured} -body {
    bx::error_of {bx::run_bench_case cml_xor2_hbt no_el.sp $bx::figures_hbt}
} -result {bench: ngspice in <dir> printed "bench error: a voltage of Q5 was not measured" (exit status 1)}

test bench-8.6 {hbt garbled stand-in line} -body {
    bx::error_of {bx::run_bench_case cml_xor2_hbt garbled.sp $bx::figures_hbt}
} -match glob -result {bench: ngspice in <dir> *}

test bench-8.7 {hbt missing stand-in file} -body {
    regsub {/\S+/tests/} [bx::error_of {bx::run_bench_case cml_xor2_hbt no_such.sp {}}] {<root>/tests/}
} -result {bench: no file <root>/tests/cases/cml_xor2_hbt/no_such.sp}

# ----------------------------------------------------------------------
# 9. bench/diff2cmos.sp with stand-ins
# ----------------------------------------------------------------------
test bench-9.1 {diff2cmos deck: the cell's ports and the common parameters} -body {
    set lines [split [bench::read_file [file join $bx::root bench diff2cmos.sp]] \n]
    set result [list [lsearch -all -inline -regexp $lines {^Xdut\s}]]
    foreach name {vdd cl in_hi in_lo iload} {
        set line [lsearch -inline -regexp $lines "^\\.param\\s+$name\\s*="]
        regexp {=\s*(\S+)} $line -> value
        lappend result $name $value
    }
    return $result
} -result {{{Xdut   A A_b Y VDD VSS diff2cmos_hv}} vdd 3.3 cl 10f in_hi 1.0 in_lo 0.85 iload 0}

test bench-9.2 {diff2cmos nominal: every figure} -body {
    bx::pick [bx::run_bench_case diff2cmos nominal.sp $bx::figures_d2c] $bx::figures_d2c
} -match close -result {
    delay_lh_ps   210  delay_hl_ps   240  delay_ps_max   240
    dcd_ps         60  dcd_signed_ps  60
    istatic_ua_y0 120  istatic_ua_y1 180  istatic_ua_max 180
    energy_fj     1243.44
}

test bench-9.3 {diff2cmos rise slower than fall, more current at Y = 0} -body {
    bx::pick [bx::run_bench_case diff2cmos rise_slower.sp $bx::figures_d2c] $bx::figures_d2c
} -match close -result {
    delay_lh_ps   320  delay_hl_ps   190  delay_ps_max   320
    dcd_ps        260  dcd_signed_ps -260
    istatic_ua_y0 250  istatic_ua_y1  90  istatic_ua_max 250
    energy_fj     1471.14
}

test bench-9.4 {diff2cmos fall slower than rise, more current at Y = 1} -body {
    bx::pick [bx::run_bench_case diff2cmos fall_slower.sp $bx::figures_d2c] $bx::figures_d2c
} -match close -result {
    delay_lh_ps   190  delay_hl_ps   320  delay_ps_max   320
    dcd_ps        260  dcd_signed_ps  260
    istatic_ua_y0  90  istatic_ua_y1 250  istatic_ua_max 250
    energy_fj     1471.14
}

test bench-9.5 {diff2cmos rising delay of 600.5 ps reads over 600} -body {
    set figures [bx::run_bench_case diff2cmos delay_600p5.sp $bx::figures_d2c]
    set result [bx::pick $figures {delay_lh_ps delay_hl_ps delay_ps_max}]
    dict set result over_600 [expr {[dict get $figures delay_ps_max] > 600}]
    return $result
} -match close -result {
    delay_lh_ps 600.5  delay_hl_ps 599.5  delay_ps_max 600.5  over_600 1
}

test bench-9.6 {diff2cmos DCD of +20.5 ps reads over 20} -body {
    set figures [bx::run_bench_case diff2cmos dcd_20p5.sp $bx::figures_d2c]
    set result [bx::pick $figures {dcd_ps dcd_signed_ps}]
    dict set result over_20 [expr {[dict get $figures dcd_ps] > 20}]
    return $result
} -match close -result {
    dcd_ps 20.5  dcd_signed_ps 20.5  over_20 1
}

test bench-9.7 {diff2cmos DCD of -20.5 ps: magnitude over 20, sign apart} -body {
    set figures [bx::run_bench_case diff2cmos dcd_minus_20p5.sp $bx::figures_d2c]
    set result [bx::pick $figures {dcd_ps dcd_signed_ps}]
    dict set result over_20 [expr {[dict get $figures dcd_ps] > 20}]
    return $result
} -match close -result {
    dcd_ps 20.5  dcd_signed_ps -20.5  over_20 1
}

# the input differential crosses 0 mid-edge at any input level
test bench-9.8 {diff2cmos weak inputs (in_hi 0.95, cl 30f): nominal figures} -body {
    set deck [bx::read_deck_with diff2cmos {in_hi 0.95 cl 30f}]
    set standin [bench::read_file [file join $bx::root tests cases diff2cmos nominal.sp]]
    set figures [bench::run_deck [bench::substitute $deck $standin] [bx::temp] $bx::figures_d2c]
    bx::pick $figures $bx::figures_d2c
} -match close -result {
    delay_lh_ps   210  delay_hl_ps   240  delay_ps_max   240
    dcd_ps         60  dcd_signed_ps  60
    istatic_ua_y0 120  istatic_ua_y1 180  istatic_ua_max 180
    energy_fj     1243.44
}

test bench-9.9 {diff2cmos output stuck after edge 1: edge 2 not found} -body {
    bx::error_of {bx::run_bench_case diff2cmos stuck.sp $bx::figures_d2c}
} -result {bench: ngspice in <dir> printed "bench error: a crossing of edge 2 (0 to 2: A rises, falls, rises) was not found" (exit status 1)}

test bench-9.10 {diff2cmos output stuck: no figure printed} -body {
    set dir [bx::temp]
    set deck [bench::read_file [file join $bx::root bench diff2cmos.sp]]
    set standin [bench::read_file [file join $bx::root tests cases diff2cmos stuck.sp]]
    catch {bench::run_deck [bench::substitute $deck $standin] $dir {}}
    set log [bench::read_file [file join $dir $bench::log_name]]
    lmap name $bx::figures_d2c {regexp -line "^$name\\s*=" $log}
} -result {0 0 0 0 0 0 0 0 0}

test bench-9.11 {diff2cmos output inverted (Y = A_b): wrong sense at edge 0} -body {
    bx::error_of {bx::run_bench_case diff2cmos inverted.sp $bx::figures_d2c}
} -result {bench: ngspice in <dir> printed "bench error: Y crosses VDD/2 in the wrong sense first at edge 0 (0 to 2: A rises, falls, rises)" (exit status 1)}

test bench-9.12 {diff2cmos output crossing after the next input edge} -body {
    bx::error_of {bx::run_bench_case diff2cmos late.sp $bx::figures_d2c}
} -result {bench: ngspice in <dir> printed "bench error: Y crosses VDD/2 only after the next input edge at edge 0 (0 to 2: A rises, falls, rises)" (exit status 1)}

test bench-9.13 {diff2cmos garbled stand-in, line dropped by ngspice} -body {
    bx::error_of {bx::run_bench_case diff2cmos garbled_dropped.sp $bx::figures_d2c}
} -result {bench: ngspice in <dir> reported an error: Warning: 'rleak y 0' is not a valid resistor instance line, ignored!}

test bench-9.14 {diff2cmos garbled stand-in, run stopped by ngspice} -body {
    bx::error_of {bx::run_bench_case diff2cmos garbled_stopped.sp $bx::figures_d2c}
} -match glob -result {bench: ngspice in <dir> ended with exit status 1: Error on line * cleak y 0 ten_ff}

test bench-9.15 {diff2cmos missing stand-in file} -body {
    regsub {/\S+/tests/} [bx::error_of {bx::run_bench_case diff2cmos no_such.sp {}}] {<root>/tests/}
} -result {bench: no file <root>/tests/cases/diff2cmos/no_such.sp}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------
if {$bx::scratch ne ""} {
    file delete -force $bx::scratch
}
cleanupTests
