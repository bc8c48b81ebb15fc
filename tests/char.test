# ----------------------------------------------------------------------
# char.test -- the characteriser, the Liberty reader and specify
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (or tclsh tests/char.test alone)
#
# Sections 1 to 5 call the procedures of tcl/char.tcl on small inputs;
# section 6 runs its decks in ngspice on stand-ins from tests/cases/char/
# (inverters and a differential buffer), with no kit model; section 7
# reads Liberty and writes specify blocks and tables; section 8 runs
# bin/fulldiff char on bad input; section 9 reads the input levels of
# the limits and writes them into decks and Liberty.

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ct {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases char]
    variable scratch ""
    variable serial  0
}
source [file join $ct::root tcl bench.tcl]
source [file join $ct::root tcl char.tcl]
source [file join $ct::root tcl liberty.tcl]
source [file join $ct::root tcl specify.tcl]
source [file join $ct::root tcl libtable.tcl]
source [file join $ct::root tcl fulldiff.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc ct::temp {} {
    variable scratch; variable serial
    if {$scratch eq ""} {
        close [file tempfile path /tmp/char-test-]
        file delete $path
        file mkdir $path
        set scratch $path
    }
    set dir [file join $scratch [incr serial]]
    file mkdir $dir
    return $dir
}

# error message of a script, or "no error"
proc ct::error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

proc ct::case {name} {
    variable cases
    return [file join $cases $name]
}

# inv_hv's char file with a settling time VALUE, as settle.tcl
proc ct::settle_case {value} {
    variable root
    set path [file join [temp] settle.tcl]
    bench::write_file $path "[bench::read_file [file join $root char inv_hv.tcl]]\nsettle_ps $value\n"
    return $path
}

proc ct::typ_corner {} {
    variable root
    return [lindex [char::read_corners \
        [bench::read_file [file join $root signoff fulldiff.limits.toml]]] 0]
}

# inv_hv's arcs on the 2 x 2 grid of the stand-in runs
proc ct::small_inv {} {
    variable root
    return [char::read_cell [file join $root char inv_hv.tcl] [case small_grid.tcl]]
}

# figures of a whole grid: delay D, slew S, charge Q, output at its rail
proc ct::figures {data arc {delay 1e-11} {slew 2e-11} {charge -1e-14}} {
    set vdd 3.3
    set final [expr {[dict get $arc out_edge] eq "rise" ? $vdd : 0.0}]
    set figures [dict create qin_a -3.3e-14]
    foreach point [char::grid_points $data] {
        set tag [lindex $point 0]
        dict set figures delay_$tag $delay
        dict set figures slew_$tag $slew
        dict set figures charge_$tag $charge
        dict set figures final_$tag $final
    }
    return $figures
}

# Stand-in runs: both arcs and the leakage states of inv_hv on the small
# grid, with NETLIST as the cell; returns the figure dicts in that order
proc ct::standin_run {netlist} {
    set data   [small_inv]
    set corner [typ_corner]
    set text   [bench::read_file [case $netlist]]
    set ports  [char::subckt_ports $text inv_hv]
    set files  [dict create cell.spice $text]
    set dir    [temp]
    set jobs   {}
    set k 0
    foreach arc [dict get $data arcs] {
        lassign [char::arc_deck $data $corner {} $arc [char::grid_points $data] {} \
            cell.spice $ports] deck expected
        lappend jobs [list $deck [file join $dir arc$k] $expected $files]
        incr k
    }
    lassign [char::static_deck $data $corner {} {} cell.spice $ports] deck expected
    lappend jobs [list $deck [file join $dir static] $expected $files]
    return [bench::run_decks $jobs 3]
}

proc ct::limits_text {} {
    variable root
    return [bench::read_file [file join $root signoff fulldiff.limits.toml]]
}

# the differential stand-in's arcs on the small grid
# diff2cmos_hv's own arcs and states on the small grid
proc ct::small_diff {} {
    variable root
    return [char::read_cell [file join $root char diff2cmos_hv.tcl] [case small_grid.tcl]]
}

# diff2cmos_hv's input levels in the locked limits, at CORNER
proc ct::diff_levels {corner} {
    return [char::input_levels [small_diff] \
        [char::read_levels [limits_text] diff2cmos_hv] $corner]
}

# Stand-in runs of switch_diff.spice at the typical corner and the
# locked levels: each arc's grid and midpoints and the leakage states,
# keyed as fulldiff::char_cell takes them. Run once, then kept.
proc ct::diff_run {} {
    variable diff_figures
    if {[info exists diff_figures]} { return $diff_figures }
    set data   [small_diff]
    set corner [typ_corner]
    set cname  [dict get $corner name]
    set levels [diff_levels $corner]
    set text   [bench::read_file [case switch_diff.spice]]
    set ports  [char::subckt_ports $text diff2cmos_hv]
    set files  [dict create cell.spice $text]
    set dir    [temp]
    set jobs   {}
    set keys   {}
    set k 0
    foreach arc [dict get $data arcs] {
        foreach {part points} [list grid [char::grid_points $data] \
                                    mid  [char::mid_points $data]] {
            lassign [char::arc_deck $data $corner $levels $arc $points {} \
                cell.spice $ports] deck expected
            lappend jobs [list $deck [file join $dir arc$k-$part] $expected $files]
            lappend keys [list diff2cmos_hv $cname arc $k $part]
        }
        incr k
    }
    lassign [char::static_deck $data $corner $levels {} cell.spice $ports] deck expected
    lappend jobs [list $deck [file join $dir static] $expected $files]
    lappend keys [list diff2cmos_hv $cname static]
    set diff_figures [dict create]
    foreach key $keys figures [bench::run_decks $jobs 3] {
        dict set diff_figures $key $figures
    }
    return $diff_figures
}

# lines of TEXT that match PATTERN, trimmed
proc ct::lines_of {text pattern} {
    return [lmap line [lsearch -all -inline -regexp [split $text \n] $pattern] {
        string trim $line
    }]
}

proc ct::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------
# 1. Cell files
# ----------------------------------------------------------------------
test char-1.1 {inv_hv: pins, arcs, states and the library grid} -body {
    set data [char::read_cell [file join $ct::root char inv_hv.tcl] \
        [file join $ct::root char grid.tcl]]
    list [dict get $data cell] [dict get $data pins] \
        [lmap arc [dict get $data arcs] {
            list [dict get $arc related] [dict get $arc edge] \
                 [dict get $arc output] [dict get $arc out_edge]
        }] [dict get $data states] \
        [llength [dict get $data transition_ns]] [llength [dict get $data load_pf]]
} -result {inv_hv {{A input {}} {Y output !A}} {{A rise Y fall} {A fall Y rise}} {{A 0} {A 1}} 9 8}

test char-1.2 {the workload of 5 fF to 30 fF lies inside the load axis} -body {
    set data [char::read_cell [file join $ct::root char inv_hv.tcl] \
        [file join $ct::root char grid.tcl]]
    set loads [dict get $data load_pf]
    list [expr {[lindex $loads 0] <= 0.001}] [expr {[lindex $loads end] >= 0.06}] \
        [expr {[lindex [dict get $data transition_ns] 0] == 0.0186}]
} -result {1 1 1}

test char-1.3 {an arc from an unknown pin fails} -body {
    ct::error_of {char::read_cell [ct::case unknown_pin.tcl] [ct::case small_grid.tcl]}
} -result {char: unknown_pin.tcl: arc B rise: B is not an input pin}

test char-1.4 {an arc leaving an input undriven fails} -body {
    ct::error_of {char::read_cell [ct::case undriven.tcl] [ct::case small_grid.tcl]}
} -result {char: undriven.tcl: arc A rise leaves input B undriven}

test char-1.5 {an arc against its sense fails} -body {
    ct::error_of {char::read_cell [ct::case contradiction.tcl] [ct::case small_grid.tcl]}
} -result {char: contradiction.tcl: arc A rise to Y fall contradicts positive_unate}

test char-1.6 {a load axis that turns back fails} -body {
    ct::error_of {char::read_cell [file join $ct::root char inv_hv.tcl] \
        [ct::case descending_grid.tcl]}
} -result {char: inv_hv.tcl: load_pf is not positive and ascending at "0.015"}

test char-1.7 {a cell file that is not Tcl fails} -body {
    ct::error_of {char::read_cell [ct::case syntax.tcl] [ct::case small_grid.tcl]}
} -result {char: syntax.tcl: missing close-brace}

test char-1.8 {a missing cell file fails} -body {
    ct::error_of {char::read_cell [ct::case no_such_cell.tcl] [ct::case small_grid.tcl]}
} -match glob -result {char: no file */no_such_cell.tcl}

test char-1.9 {a cell file that sets its own grid fails} -body {
    ct::error_of {char::read_cell [ct::case own_grid.tcl] [ct::case small_grid.tcl]}
} -result {char: own_grid.tcl: invalid command name "load_pf"}

test char-1.10 {settling after the ramp: the cell's own, or 300 ps} -body {
    set grid [file join $ct::root char grid.tcl]
    list [dict get [char::read_cell [file join $ct::root char inv_hv.tcl] $grid] settle_ps] \
         [dict get [char::read_cell [file join $ct::root char diff2cmos_hv.tcl] $grid] settle_ps]
} -result {300 1200}

test char-1.11 {a settling time that is not a number fails} -body {
    ct::error_of {char::read_cell [ct::settle_case soon] [ct::case small_grid.tcl]}
} -result {char: settle.tcl: settle_ps "soon" is not a positive number of ps}

test char-1.12 {a settling time of 0 fails, one of 0.001 ps is read} -body {
    list [ct::error_of {char::read_cell [ct::settle_case 0] [ct::case small_grid.tcl]}] \
        [dict get [char::read_cell [ct::settle_case 0.001] [ct::case small_grid.tcl]] settle_ps]
} -result {{char: settle.tcl: settle_ps "0" is not a positive number of ps} 0.001}

# 0.1 ns at 20-80 % is a 166.67 ps ramp; stop = 50 + 166.67 + settle
# + 40 x 10 fF; step = (166.67 + 20 x 10) / 200
test char-1.13 {the span of a point grows by the settling time} -body {
    lmap settle {300 1200} {
        lmap v [char::point_times 0.1 0.01 $settle] { format %.3f $v }
    }
} -result {{916.667 1.833} {1816.667 1.833}}

# ----------------------------------------------------------------------
# 2. Corners
# ----------------------------------------------------------------------
test char-2.1 {corners of the locked limits, with their model sections} -body {
    set text [bench::read_file [file join $ct::root signoff fulldiff.limits.toml]]
    lmap corner [char::read_corners $text] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] \
            [lmap line [char::model_lines $corner /m] {lrange $line 1 end}]
    }
} -result {{typ_3p3V_25C 3.3 25 {{/m/cornerMOSlv.lib mos_tt} {/m/cornerMOShv.lib mos_tt} {/m/cornerRES.lib res_typ} {/m/cornerCAP.lib cap_typ} {/m/cornerHBT.lib hbt_typ} {/m/cornerDIO.lib dio_tt}}} {slow_3p0V_125C 3.0 125 {{/m/cornerMOSlv.lib mos_ss} {/m/cornerMOShv.lib mos_ss} {/m/cornerRES.lib res_wcs} {/m/cornerCAP.lib cap_wcs} {/m/cornerHBT.lib hbt_wcs} {/m/cornerDIO.lib dio_ss}}}}

test char-2.2 {a garbled corner line fails} -body {
    ct::error_of {char::read_corners "\[\[corner\]\]\nname = \"x\"\nvdd 3.3\n"}
} -result {char: corner line "vdd 3.3" is not key = value}

test char-2.3 {a corner without a supply fails} -body {
    ct::error_of {char::read_corners "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\ntemp = 25\n"}
} -result {char: a [[corner]] has no vdd}

test char-2.4 {no corner at all fails} -body {
    ct::error_of {char::read_corners "kind = \"cells\"\n"}
} -result {char: no [[corner]] in the limits}

# ----------------------------------------------------------------------
# 3. Results of an arc session
# ----------------------------------------------------------------------
test char-3.1 {a full set of figures is read} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 0]
    set results [char::arc_results [ct::figures $data $arc] [char::grid_points $data] \
        [ct::typ_corner] $arc]
    list [dict keys $results] [dict get $results 1_1 delay]
} -result {{0_0 0_1 1_0 1_1} 1e-11}

test char-3.2 {a missing figure fails} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 0]
    set figures [dict remove [ct::figures $data $arc] slew_1_0]
    ct::error_of {char::arc_results $figures [char::grid_points $data] [ct::typ_corner] $arc}
} -result {char: no figure slew_1_0}

test char-3.3 {a garbled figure fails} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 0]
    set figures [dict replace [ct::figures $data $arc] delay_0_1 1.2e-1x]
    ct::error_of {char::arc_results $figures [char::grid_points $data] [ct::typ_corner] $arc}
} -result {char: figure delay_0_1 is "1.2e-1x", not a number}

test char-3.4 {a figure just past the grid's last point is refused} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 0]
    set figures [dict replace [ct::figures $data $arc] delay_2_0 1e-11]
    ct::error_of {char::arc_results $figures [char::grid_points $data] [ct::typ_corner] $arc}
} -result {char: figure delay_2_0 is of no point of the grid}

test char-3.5 {an output 1.1 % of VDD short of its rail at the end fails} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 1]
    set figures [dict replace [ct::figures $data $arc] final_0_0 [expr {3.3 * 0.989}]]
    ct::error_of {char::arc_results $figures [char::grid_points $data] [ct::typ_corner] $arc}
} -result {char: output Y is at 3.264 V at the end of point 0_0, not within 1 % of VDD of 3.3 V}

test char-3.6 {an output 0.9 % of VDD short of its rail passes} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 1]
    set figures [dict replace [ct::figures $data $arc] final_0_0 [expr {3.3 * 0.991}]]
    dict size [char::arc_results $figures [char::grid_points $data] [ct::typ_corner] $arc]
} -result 4

test char-3.7 {input capacitance: a rising input takes charge, a falling one gives it} -body {
    list [char::pin_capacitance -3.3e-14 rise 3.3] [char::pin_capacitance 3.3e-14 fall 3.3] \
        [ct::error_of {char::pin_capacitance 3.3e-14 rise 3.3}] \
        [ct::error_of {char::pin_capacitance garbled fall 3.3}]
} -result {1e-14 1e-14 {char: input charge of a rise edge has the wrong sign (3.3e-14 C)} {char: input charge "garbled" is not a number}}

# ----------------------------------------------------------------------
# 4. Worst of two, and the midpoint judgement
# ----------------------------------------------------------------------
test char-4.1 {worst of rise and fall, rise greater} -body {
    char::worst 13.4e-15 13.1e-15
} -result 1.34e-14

test char-4.2 {worst of rise and fall, fall greater} -body {
    char::worst 13.1e-15 13.4e-15
} -result 1.34e-14

test char-4.3 {worst of a garbled value fails} -body {
    ct::error_of {char::worst 1e-15 {}}
} -result {char: "" is not a number}

test char-4.4 {the worst pin capacitance is the Liberty's capacitance, in both orders} -body {
    set data [ct::small_inv]
    set text1 [char::liberty_cell $data {} {} {A {rise 13.4e-15 fall 13.1e-15}} {{{A 0} 1e-12}} 1]
    set text2 [char::liberty_cell $data {} {} {A {rise 13.1e-15 fall 13.4e-15}} {{{A 0} 1e-12}} 1]
    list [lindex [regexp -inline {capacitance : [0-9.]+} $text1] 0] \
         [lindex [regexp -inline {capacitance : [0-9.]+} $text2] 0]
} -result {{capacitance : 0.0134} {capacitance : 0.0134}}

test char-4.5 {a midpoint 5.01 % and 2.01 ps off is a miss} -body {
    char::worst_midpoint {{1.0 0.5 delay m0_0} {5.01 2.01 slew m0_1}}
} -result {5.01 2.01 slew m0_1 1}

test char-4.6 {a midpoint 5.0 % off, or 2.0 ps off, is no miss} -body {
    list [char::worst_midpoint {{5.0 3.0 delay m0_0} {1.0 0.5 slew m0_1}}] \
         [char::worst_midpoint {{1.0 0.5 delay m0_0} {30.0 2.0 slew m0_1}}]
} -result {{5.0 3.0 delay m0_0 0} {30.0 2.0 slew m0_1 0}}

test char-4.7 {a miss outranks a greater error within bounds, in both orders} -body {
    list [char::worst_midpoint {{40.0 1.0 delay m0_0} {6.0 3.0 slew m0_1}}] \
         [char::worst_midpoint {{6.0 3.0 slew m0_1} {40.0 1.0 delay m0_0}}]
} -result {{6.0 3.0 slew m0_1 1} {6.0 3.0 slew m0_1 1}}

test char-4.7b {the nearer to its bounds of two within them, in both orders} -body {
    list [char::worst_midpoint {{4.0 1.0 delay m0_0} {3.0 1.9 slew m1_0}}] \
         [char::worst_midpoint {{3.0 1.9 slew m1_0} {4.0 1.0 delay m0_0}}]
} -result {{3.0 1.9 slew m1_0 0} {3.0 1.9 slew m1_0 0}}

test char-4.8 {no midpoint at all fails} -body {
    ct::error_of {char::worst_midpoint {}}
} -result {char: no midpoint to judge}

# ----------------------------------------------------------------------
# 5. Interpolation
# ----------------------------------------------------------------------
test char-5.1 {grid points and the centre of a cell} -body {
    set rows {{1.0 2.0} {3.0 6.0}}
    lmap point {{0.1 1} {0.2 2} {0.15 1.5} {0.1 1.5}} {
        format %.6g [char::interpolate {0.1 0.2} {1 2} $rows {*}$point]
    }
} -result {1 6 3 1.5}

test char-5.2 {a point just past the last transition is refused} -body {
    ct::error_of {char::interpolate {0.1 0.2} {1 2} {{1 2} {3 4}} 0.2000001 1.5}
} -result {char: 0.2000001 lies outside the grid 0.1 to 0.2}

test char-5.3 {a point just past the last load is refused} -body {
    ct::error_of {char::interpolate {0.1 0.2} {1 2} {{1 2} {3 4}} 0.15 2.000001}
} -result {char: 2.000001 lies outside the grid 1 to 2}

test char-5.4 {a point just before the first load is refused} -body {
    ct::error_of {char::interpolate {0.1 0.2} {1 2} {{1 2} {3 4}} 0.15 0.999999}
} -result {char: 0.999999 lies outside the grid 1 to 2}

# ----------------------------------------------------------------------
# 6. Decks in ngspice, on stand-ins
# ----------------------------------------------------------------------
# switch_inv.spice: delay 0.693 RC = 6.93 ps and 20-80 % transition
# ln(4) RC = 13.86 ps at 10 fF, 1 kohm; 10 fF on A; 10.89 uW of leakage.
# A swapped edge, or a transition taken at 10-90 %, is far outside.
test char-6.1 {switch inverter: delay, transition, sense and capacitance} -body {
    set figures [ct::standin_run switch_inv.spice]
    set data [ct::small_inv]
    set corner [ct::typ_corner]
    set out {}
    foreach arc [dict get $data arcs] run [lrange $figures 0 1] {
        set results [char::arc_results $run [char::grid_points $data] $corner $arc]
        lappend out [ct::near [dict get $results 0_0 delay] 6.93e-12 0.5e-12] \
                    [ct::near [dict get $results 0_0 slew] 13.86e-12 0.5e-12] \
                    [ct::near [dict get $results 0_1 slew] 27.73e-12 0.5e-12] \
                    [ct::near [char::pin_capacitance [dict get $run qin_a] \
                        [dict get $arc edge] 3.3] 10e-15 0.1e-15]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# the supply gives the load its C VDD^2 and the leakage; both come off
test char-6.2 {switch inverter: internal energy near zero, leakage 10.89 uW} -body {
    set figures [ct::standin_run switch_inv.spice]
    set data [ct::small_inv]
    set corner [ct::typ_corner]
    set static [lindex $figures 2]
    set leak [dict get $static leakage_0]
    set out [list [ct::near $leak 10.89e-6 0.01e-6] \
        [ct::near [dict get $static level_y_0] 3.3 0.01] \
        [ct::near [dict get $static level_y_1] 0.0 0.01]]
    foreach arc [dict get $data arcs] run [lrange $figures 0 1] {
        set results [char::arc_results $run [char::grid_points $data] $corner $arc]
        foreach row [char::energy_rows $results $data $corner $arc $leak] {
            foreach energy $row {
                # 5 fJ against 109 fJ of C VDD^2 at 10 fF
                lappend out [ct::near $energy 0.0 5e-15]
            }
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1}

test char-6.3 {an output that never switches fails its measurements} -body {
    ct::error_of {ct::standin_run stuck_inv.spice}
} -match glob -result {bench: ngspice in */arc0 reported an error: Error: measure  delay_0_0 *}

test char-6.4 {a garbled stand-in fails} -body {
    ct::error_of {ct::standin_run garbled_inv.spice}
} -match glob -result {bench: ngspice in */arc0 *}

test char-6.5 {missing ngspice output: a deck whose figure is never printed fails} -body {
    set data [ct::small_inv]
    set arc [lindex [dict get $data arcs] 0]
    set text [bench::read_file [ct::case switch_inv.spice]]
    lassign [char::arc_deck $data [ct::typ_corner] {} $arc [char::grid_points $data] {} \
        cell.spice [char::subckt_ports $text inv_hv]] deck expected
    # the last point's measurements cut from the deck
    regsub {\* point 1_1.*\.endc} $deck ".endc" deck
    set dir [file join [ct::temp] run]
    ct::error_of {bench::run_decks [list [list $deck $dir $expected \
        [dict create cell.spice $text]]] 1}
} -match glob -result {bench: ngspice in */run printed no figure delay_1_1}

# switch_diff.spice at diff2cmos_hv's levels in the limits, 2.805 V and
# 3.3 V: the pair crosses where A crosses 3.0525 V, the middle of its
# swing, and A never reaches 1.65 V, so a delay from 50 % of VDD would
# not be measured. Charge over the 0.495 V swing: 4.95 fC on A's 10 fF,
# 9.9 fC on A_b's 20 fF; a ramp from rail to rail would give 33 fC and
# 66 fC. The switch turns within a time step of the crossing (1.155 ps
# at 0_0, 1.417 ps at 1_0), so the delay is held to 1.2 ps.
test char-6.6 {differential stand-in: delay, transition and charge over the swing} -body {
    set figures [ct::diff_run]
    set data [ct::small_diff]
    set corner [ct::typ_corner]
    set out {}
    set k 0
    foreach arc [dict get $data arcs] {
        set run [dict get $figures [list diff2cmos_hv typ_3p3V_25C arc $k grid]]
        set results [char::arc_results $run [char::grid_points $data] $corner $arc]
        set taken [expr {[dict get $arc edge] eq "rise" ? -1.0 : 1.0}]
        lappend out [ct::near [dict get $results 0_0 delay] 6.93e-12 1.2e-12] \
                    [ct::near [dict get $results 1_0 delay] 6.93e-12 1.2e-12] \
                    [ct::near [dict get $results 0_0 slew] 13.86e-12 0.5e-12] \
                    [ct::near [dict get $results 0_1 slew] 27.73e-12 0.5e-12] \
                    [ct::near [dict get $run qin_a] [expr {$taken * 4.95e-15}] 0.05e-15] \
                    [ct::near [dict get $run qin_a_b] [expr {-$taken * 9.9e-15}] 0.1e-15]
        incr k
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# 1 uS from VDD to VSS at VDD - A and 2 uS at VDD - A_b, beside 1 Mohm
test char-6.7 {differential stand-in: leakage of each state at the levels} -body {
    set static [dict get [ct::diff_run] {diff2cmos_hv typ_3p3V_25C static}]
    list [ct::near [dict get $static leakage_0] 12.5235e-6 0.01e-6] \
         [ct::near [dict get $static leakage_1] 14.157e-6 0.01e-6] \
         [ct::near [dict get $static level_y_0] 0.0 0.01] \
         [ct::near [dict get $static level_y_1] 3.3 0.01]
} -result {1 1 1 1}

test char-6.8 {differential stand-in: the cell group notes the levels and the capacitance over the swing} -body {
    set corner [ct::typ_corner]
    set text [fulldiff::char_cell [ct::small_diff] $corner [ct::diff_levels $corner] 1 \
        [ct::diff_run]]
    set cell [liberty::group [liberty::parse "library (x) \{\n$text\n\}"] cell diff2cmos_hv]
    set out [list [ct::lines_of $text {driven from}]]
    foreach pin {A A_b} {
        set group [liberty::group $cell pin $pin]
        foreach attr {rise_capacitance fall_capacitance} {
            lappend out [format %.4f [liberty::attr $group $attr]]
        }
    }
    set out
} -match glob -output "char: diff2cmos_hv typ_3p3V_25C: worst between grid points is *\n" \
  -result {{{/* driven from 2.805 V to 3.3 V */} {/* driven from 2.805 V to 3.3 V */}} 0.0100 0.0100 0.0200 0.0200}

# ----------------------------------------------------------------------
# 7. Liberty reader and specify
# ----------------------------------------------------------------------
test char-7.1 {a table read back from a written cell group} -body {
    set data [ct::small_inv]
    set arc0 [lindex [dict get $data arcs] 0]
    set arc1 [lindex [dict get $data arcs] 1]
    set grid [dict create 0_0 {delay 1e-11 slew 2e-11} 0_1 {delay 2e-11 slew 3e-11} \
                          1_0 {delay 3e-11 slew 4e-11} 1_1 {delay 4e-11 slew 5e-11}]
    set energy {{1e-14 2e-14} {3e-14 4e-14}}
    set cell [char::liberty_cell $data {} [list [list $arc0 $grid $energy] \
        [list $arc1 $grid $energy]] {A {rise 1e-14 fall 1e-14}} {{{A 0} 1e-12}} 14.5152]
    set text [char::liberty_library [ct::typ_corner] test_lib [list $cell] \
        {0.0186 0.05} {0.01 0.02} "test"]
    set lib [liberty::parse $text]
    set timing [liberty::group [liberty::group [liberty::group $lib cell inv_hv] pin Y] timing]
    list [liberty::table [liberty::group $timing cell_fall]] \
         [liberty::attr [liberty::group $timing rise_transition] index_2] \
         [liberty::attr $lib nom_voltage]
} -result {{{0.0186 0.05} {0.01 0.02} {{0.01 0.02} {0.03 0.04}}} {{0.01, 0.02}} 3.3}

test char-7.2 {a string that is not closed fails} -body {
    ct::error_of {liberty::parse "library (x) \{ a : \"b; \}"}
} -result {liberty: a string is not closed}

test char-7.3 {a group that is not closed fails} -body {
    ct::error_of {liberty::parse "library (x) \{ a : b;"}
} -result {liberty: the text ends inside a statement}

test char-7.4 {a table row short of index_2 fails} -body {
    set lib [liberty::parse {library (x) { t (u) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); } }}]
    ct::error_of {liberty::table [liberty::group $lib t]}
} -result {liberty: t: a row of 1 values for 2 points of index_2}

# a small library with the specify point, 0.1 ns and 0.01 pF, inside
proc ct::small_lib {index_1} {
    return [string map [list @I1@ $index_1] {library (l) {
  cell (inv_hv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (d) { index_1 ("@I1@"); index_2 ("0.005, 0.015");
          values ("0.05, 0.07", "0.09, 0.11"); }
        cell_fall (d) { index_1 ("@I1@"); index_2 ("0.005, 0.015");
          values ("0.04, 0.06", "0.08, 0.10"); }
      }
    }
  }
}}]
}

test char-7.5 {specify: rise and fall in their places, block before endmodule} -body {
    set verilog "module inv_hv (A, Y);\n    not (Y, A);\nendmodule\n"
    set text [specify::rewrite $verilog [ct::small_lib "0.05, 0.15"] lib/x.lib]
    lsearch -inline -all -regexp [split $text \n] {=>|specify$|endmodule}
} -result {{    specify} {        (A => Y) = (0.080, 0.070);} {    endspecify} endmodule}

test char-7.6 {specify: a second run replaces the block} -body {
    set verilog "module inv_hv (A, Y);\n    not (Y, A);\nendmodule\n"
    set once  [specify::rewrite $verilog [ct::small_lib "0.05, 0.15"] lib/x.lib]
    set twice [specify::rewrite $once [ct::small_lib "0.05, 0.15"] lib/x.lib]
    expr {$once eq $twice}
} -result 1

test char-7.7 {specify: a point past the table's last transition is refused} -body {
    set verilog "module inv_hv (A, Y);\nendmodule\n"
    ct::error_of {specify::rewrite $verilog [ct::small_lib "0.02, 0.09"] lib/x.lib}
} -result {char: 0.1 lies outside the grid 0.02 to 0.09}

test char-7.8 {specify: a library without the cell fails} -body {
    set verilog "module buf_hv (A, Y);\nendmodule\n"
    ct::error_of {specify::rewrite $verilog [ct::small_lib "0.05, 0.15"] lib/x.lib}
} -result {liberty: library l has no group cell buf_hv}

# tiny.lib: at 10 ps and 10 fF the first entries; at 20 ps and 20 fF the
# mean of the four (rise 35, fall 25, transitions 30 and 20 ps)
test char-7.9 {libtable: a grid point and a centre, each table in its column} -body {
    libtable::rows [bench::read_file [ct::case tiny.lib]] inv_hv A Y 10 {10 20}
} -result {| Load (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|
| 10 | 20.0 | 10.0 | 15.0 | 5.0 |
| 20 | 30.0 | 20.0 | 25.0 | 15.0 |}

test char-7.10 {libtable: the centre of the cell} -body {
    lindex [split [libtable::rows [bench::read_file [ct::case tiny.lib]] \
        inv_hv A Y 20 {20}] \n] end
} -result {| 20 | 35.0 | 25.0 | 30.0 | 20.0 |}

test char-7.11 {libtable: a load past the table is refused} -body {
    ct::error_of {libtable::rows [bench::read_file [ct::case tiny.lib]] inv_hv A Y 10 {31}}
} -result {char: 0.031 lies outside the grid 0.01 to 0.03}

test char-7.12 {libtable: an arc the cell lacks fails} -body {
    ct::error_of {libtable::rows [bench::read_file [ct::case tiny.lib]] inv_hv B Y 10 {10}}
} -result {liberty: cell inv_hv has 0 timing groups from B to Y, not 1}

test char-7.13 {libtable: a library in other units fails} -body {
    set text [string map {1ns 1ps} [bench::read_file [ct::case tiny.lib]]]
    ct::error_of {libtable::rows $text inv_hv A Y 10 {10}}
} -result {libtable: time_unit is 1ps, not 1ns}

# ----------------------------------------------------------------------
# 8. fulldiff char on bad input
# ----------------------------------------------------------------------
proc ct::fulldiff {env_changes args} {
    variable root
    return [fulldiff_in $root $env_changes {*}$args]
}

# bin/fulldiff of the project at ROOT; its output without the last newline
proc ct::fulldiff_in {root env_changes args} {
    set saved {}
    dict for {name value} $env_changes {
        dict set saved $name [expr {[info exists ::env($name)] ? $::env($name) : "<unset>"}]
        set ::env($name) $value
    }
    set io [file join [temp] out]
    set status [catch {exec [file join $root bin fulldiff] {*}$args >& $io}]
    set fh [open $io]
    set out [string trimright [read $fh] \n]
    close $fh
    dict for {name value} $saved {
        if {$value eq "<unset>"} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    return [list $status $out]
}

test char-8.1 {an unknown cell} -body {
    ct::fulldiff [list FULLDIFF_BUILD [ct::temp]] char nocell
} -match glob -result {1 {fulldiff: unknown cell 'nocell'; the library holds *}}

test char-8.2 {a cell without a char file} -body {
    ct::fulldiff [list FULLDIFF_BUILD [ct::temp]] char tie_hv
} -result {1 {fulldiff: tie_hv has no char file yet (char/tie_hv.tcl)}}

test char-8.3 {a job count that is not a number} -body {
    ct::fulldiff [list FULLDIFF_BUILD [ct::temp]] char -jobs many inv_hv
} -result {1 {fulldiff: -jobs takes a whole number of at least 1, not "many"}}

# a failed run leaves no library: the stale one is removed
test char-8.4 {a failed run leaves no Liberty file in place} -body {
    set copy [ct::temp]
    foreach dir {bin tcl char} {
        file copy [file join $ct::root $dir] [file join $copy $dir]
    }
    file mkdir [file join $copy signoff]
    file copy [file join $ct::root signoff fulldiff.limits.toml] [file join $copy signoff]
    file copy -force [ct::case syntax.tcl] [file join $copy char inv_hv.tcl]
    set build [file join $copy build]
    file mkdir [file join $build lib]
    set stale [file join $build lib fulldiff_hv_typ_3p3V_25C.lib]
    close [open $stale w]
    list {*}[ct::fulldiff_in $copy [list FULLDIFF_BUILD $build] \
        char -jobs 1 inv_hv] [file exists $stale]
} -result {1 {fulldiff: char: inv_hv.tcl: missing close-brace} 0}

# the output check of the leakage states
test char-8.5 {function values of the leakage states} -body {
    list [fulldiff::eval_function "!A" {A 0}] [fulldiff::eval_function "!A" {A 1}] \
         [fulldiff::eval_function "!(A&B)" {A 1 B 1}] \
         [fulldiff::eval_function "!(A&B)" {A 0 B 1}] \
         [fulldiff::eval_function "A^A_b" {A 1 A_b 0}] \
         [fulldiff::eval_function "A|B" {A 0 B 0}]
} -result {1 0 0 1 1 0}

test char-8.6 {a function of a pin with no level fails} -body {
    ct::error_of {fulldiff::eval_function "!(A&B)" {A 1}}
} -result {fulldiff: function "!(A&B)" names a pin with no level in {A 1}}

# garbled levels in the limits end the run before any session
test char-8.7 {a pin with three levels in the limits} -body {
    set copy [ct::temp]
    foreach dir {bin tcl char} {
        file copy [file join $ct::root $dir] [file join $copy $dir]
    }
    file mkdir [file join $copy signoff]
    bench::write_file [file join $copy signoff fulldiff.limits.toml] \
        "[ct::limits_text]\n\[\[cell\]\]\nname = \"inv_hv\"\nlevels = {A = \[\"0\", \"vdd\", \"vdd\"\]}\n"
    ct::fulldiff_in $copy [list FULLDIFF_BUILD [file join $copy build]] char -jobs 1 inv_hv
} -result {1 {fulldiff: char: levels of inv_hv, pin A: 3 levels, not 2 (low, high)}}

# ----------------------------------------------------------------------
# 9. Input levels
# ----------------------------------------------------------------------
# a [[cell]] table named c with one line LINE
proc ct::cell_table {line} {
    return "kind = \"cells\"\n\n\[\[cell\]\]\nname = \"c\"\nrow = false\n$line\n\n\[\[spec\]\]\nname = \"s\"\n"
}

# input levels of the differential stand-in at the typical corner, V
proc ct::levels_of {expressions} {
    set levels [char::input_levels [ct::small_diff] $expressions [ct::typ_corner]]
    dict map {pin pair} $levels { lmap value $pair {format %.6g $value} }
}

test char-9.1 {levels of the locked limits: inputs, none, outputs only} -body {
    set text [ct::limits_text]
    list [char::read_levels $text diff2cmos_hv] [char::read_levels $text inv_hv] \
         [dict keys [char::read_levels $text cmos2diff_hv]]
} -result {{A {{vdd - 0.15*vdd} vdd} A_b {{vdd - 0.15*vdd} vdd}} {} {Y Y_b}}

test char-9.2 {diff2cmos_hv's levels at both corners} -body {
    lmap corner [char::read_corners [ct::limits_text]] {
        dict map {pin pair} [ct::diff_levels $corner] { lmap value $pair {format %.6g $value} }
    }
} -result {{A {2.805 3.3} A_b {2.805 3.3}} {A {2.55 3} A_b {2.55 3}}}

test char-9.3 {a good table: strings, numbers, a trailing comma in an array, a comment} -body {
    char::read_levels [ct::cell_table \
        {levels = {A = [0.9, "vdd - 0.3",], Y = [0.95, 1.15]}  # note}] c
} -result {A {0.9 {vdd - 0.3}} Y {0.95 1.15}}

# garbled_levels.txt: one garbled levels line a case, under its banner
test char-9.4 {a garbled levels table fails} -body {
    set lines [split [string trim [bench::read_file [ct::case garbled_levels.txt]]] \n]
    lmap line [lsearch -all -inline -not -glob $lines #*] {
        ct::error_of {char::read_levels [ct::cell_table $line] c}
    }
} -result {{char: levels of c: not an inline table {PIN = [LOW, HIGH], ...} on one line} {char: levels of c: "A_b = ["0", "vdd"]" follows pin A, not a comma and a pin} {char: levels of c: "," follows pin A, not a comma and a pin} {char: levels of c, pin A: vdd is neither a string nor a number} {char: levels of c: "A = "vdd"" is not PIN = [LOW, HIGH]} {char: levels of c: pin A is given twice} {char: levels of c: the table is empty}}

test char-9.5 {a garbled [[cell]] table fails} -body {
    list [ct::error_of {char::read_levels [ct::cell_table "levels"] c}] \
         [ct::error_of {char::read_levels "\[\[cell\]\]\nrow = false\n" c}] \
         [ct::error_of {char::read_levels "\[\[cell\]\]\nname = c\n" c}] \
         [ct::error_of {char::read_levels "[ct::cell_table {}][ct::cell_table {}]" c}]
} -result {{char: cell line "levels" is not key = value} {char: a [[cell]] has no name} {char: a [[cell]] has the name c, not a quoted cell name} {char: 2 [[cell]] tables name c}}

test char-9.6 {a pin with three levels, or one, fails} -body {
    list [ct::error_of {char::read_levels \
            [ct::cell_table {levels = {A = ["0", "vdd - 0.15*vdd", "vdd"]}}] c}] \
         [ct::error_of {char::read_levels [ct::cell_table {levels = {A = ["vdd"]}}] c}]
} -result {{char: levels of c, pin A: 3 levels, not 2 (low, high)} {char: levels of c, pin A: 1 levels, not 2 (low, high)}}

# Tcl text in a level is refused before it could run
test char-9.7 {an unknown name in a level fails, and so does Tcl text} -body {
    list [ct::error_of {char::read_levels \
            [ct::cell_table {levels = {A = ["vdd - swing", "vdd"]}}] c}] \
         [ct::error_of {char::read_levels \
            [ct::cell_table {levels = {A = ["$::ct::ran", "vdd"]}}] c}] \
         [ct::error_of {char::level_value {[set ::ct::ran 1]} 3.3}] \
         [info exists ::ct::ran]
} -result {{char: levels of c, pin A: "vdd - swing" uses "swing", not a number, vdd, + - * / ( ) or a space} {char: levels of c, pin A: "$::ct::ran" uses "$::ct::ran", not a number, vdd, + - * / ( ) or a space} {"[set ::ct::ran 1]" uses "[set", not a number, vdd, + - * / ( ) or a space} 0}

# 1/2 is a half, not integer division
test char-9.8 {levels against hand values at 3.3 V, and ones that are no expression} -body {
    set out [lmap expression {
        "vdd - 0.15*vdd" "(vdd + 0.3) / 2" "-(1 - vdd)" "1/2*vdd" "2e-1 * vdd" 0.9
    } { format %.6g [char::level_value $expression 3.3] }]
    foreach expression {"vdd +" "(vdd" "vdd vdd" "1/(vdd - 3.3)"} {
        lappend out [ct::error_of {char::level_value $expression 3.3}]
    }
    set out
} -result {2.805 1.8 2.3 1.65 0.66 0.9 {"vdd +" is not one expression of numbers and vdd} {"(vdd" is not one expression of numbers and vdd} {"vdd vdd" is not one expression of numbers and vdd} {"1/(vdd - 3.3)" has no finite value at vdd = 3.3}}

test char-9.9 {a low not below its high fails, equal or in the other order} -body {
    list [ct::error_of {ct::levels_of {A {vdd vdd}}}] \
         [ct::error_of {ct::levels_of {A {vdd {vdd - 0.15*vdd}}}}] \
         [ct::levels_of {A {{vdd - 0.001} vdd}}]
} -result {{char: levels of diff2cmos_hv, pin A at typ_3p3V_25C, vdd 3.3 V: low "vdd" (3.3 V) is not below high "vdd" (3.3 V)} {char: levels of diff2cmos_hv, pin A at typ_3p3V_25C, vdd 3.3 V: low "vdd" (3.3 V) is not below high "vdd - 0.15*vdd" (2.805 V)} {A {3.299 3.3}}}

# vdd - 0.1 + 0.1 may round past VDD; within 1 uV it passes
test char-9.10 {a level just past VDD, or just below 0, fails; the rails pass} -body {
    list [ct::error_of {ct::levels_of {A {{vdd - 0.15*vdd} {vdd + 0.001}}}}] \
         [ct::error_of {ct::levels_of {A_b {-0.001 vdd}}}] \
         [ct::levels_of {A {0 vdd} A_b {0 {vdd - 0.1 + 0.1}}}]
} -result {{char: levels of diff2cmos_hv, pin A at typ_3p3V_25C, vdd 3.3 V: high "vdd + 0.001" is 3.301 V, outside 0 to 3.3 V} {char: levels of diff2cmos_hv, pin A_b at typ_3p3V_25C, vdd 3.3 V: low "-0.001" is -0.001 V, outside 0 to 3.3 V} {A {0 3.3} A_b {0 3.3}}}

test char-9.11 {output levels are left out; levels of a pin the char file lacks fail} -body {
    list [ct::levels_of {Y {{vdd - 0.15*vdd} {vdd - 0.05*vdd}} A {{vdd - 0.15*vdd} vdd}}] \
         [ct::error_of {ct::levels_of {B {0 vdd}}}]
} -result {{A {2.805 3.3}} {char: the limits give levels of diff2cmos_hv's pin B, no pin of its char file}}

# deck lines of the differential stand-in's arc K at CORNER, ARC changed by CHANGES
proc ct::diff_deck {k corner {changes {}}} {
    set data [ct::small_diff]
    set arc [dict merge [lindex [dict get $data arcs] $k] $changes]
    lassign [char::arc_deck $data $corner [ct::diff_levels $corner] $arc \
        [char::grid_points $data] {} cell.spice {A A_b Y VDD VSS}] deck
    return $deck
}

test char-9.12 {arc decks: the pair ramps between its levels, the delay from the middle of A's swing} -body {
    set out {}
    foreach k {0 1} {
        lappend out {*}[ct::lines_of [ct::diff_deck $k [ct::typ_corner]] {^va|delay_0_0}]
    }
    set out
} -result {{va a 0 pwl(0 {2.805} 5e-11 {2.805} {5e-11 + tr_ns*1e-9/0.6} {3.3})} {va_b a_b 0 pwl(0 {3.3} 5e-11 {3.3} {5e-11 + tr_ns*1e-9/0.6} {2.805})} {meas tran delay_0_0 trig v(a) val=3.0525 rise=1 targ v(y) val=1.65 rise=1} {va a 0 pwl(0 {3.3} 5e-11 {3.3} {5e-11 + tr_ns*1e-9/0.6} {2.805})} {va_b a_b 0 pwl(0 {2.805} 5e-11 {2.805} {5e-11 + tr_ns*1e-9/0.6} {3.3})} {meas tran delay_0_0 trig v(a) val=3.0525 fall=1 targ v(y) val=1.65 fall=1}}

test char-9.13 {arc decks at the slow corner's 3.0 V} -body {
    ct::lines_of [ct::diff_deck 0 [lindex [char::read_corners [ct::limits_text]] 1]] \
        {^va |delay_0_0}
} -result {{va a 0 pwl(0 {2.55} 5e-11 {2.55} {5e-11 + tr_ns*1e-9/0.6} {3})} {meas tran delay_0_0 trig v(a) val=2.775 rise=1 targ v(y) val=1.5 rise=1}}

test char-9.14 {a side pin sits at its low or its high level} -body {
    list {*}[ct::lines_of [ct::diff_deck 0 [ct::typ_corner] {with {} side {A_b 0}}] {^va_b}] \
         {*}[ct::lines_of [ct::diff_deck 0 [ct::typ_corner] {with {} side {A_b 1}}] {^va_b}]
} -result {{va_b a_b 0 {2.805}} {va_b a_b 0 {3.3}}}

test char-9.15 {the static deck holds each input at its level for the state} -body {
    set corner [ct::typ_corner]
    lassign [char::static_deck [ct::small_diff] $corner [ct::diff_levels $corner] {} \
        cell.spice {A A_b Y VDD VSS}] deck
    ct::lines_of $deck {^(va|alterparam|\* state)}
} -result {{va a 0 {drive_a_v}} {va_b a_b 0 {drive_a_b_v}} {* state 0: A 0 A_b 1} {alterparam drive_a_v = 2.805} {alterparam drive_a_b_v = 3.3} {* state 1: A 1 A_b 0} {alterparam drive_a_v = 3.3} {alterparam drive_a_b_v = 2.805}}

test char-9.16 {a cell without levels: rail to rail, the delay from 50 % of VDD} -body {
    set data [ct::small_inv]
    set corner [ct::typ_corner]
    lassign [char::arc_deck $data $corner {} [lindex [dict get $data arcs] 0] \
        [char::grid_points $data] {} cell.spice {A Y VDD VSS}] arc_deck
    lassign [char::static_deck $data $corner {} {} cell.spice {A Y VDD VSS}] static_deck
    concat [ct::lines_of $arc_deck {^va |delay_0_0}] [ct::lines_of $static_deck {^alterparam}]
} -result {{va a 0 pwl(0 {0} 5e-11 {0} {5e-11 + tr_ns*1e-9/0.6} {3.3})} {meas tran delay_0_0 trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1} {alterparam drive_a_v = 0} {alterparam drive_a_v = 3.3}}

# 4.95 fC over the 0.495 V swing is 10 fF; over VDD it would be 1.5 fF
test char-9.17 {input capacitance over the swing, each edge} -body {
    list [format %.4g [char::pin_capacitance -4.95e-15 rise 0.495]] \
         [format %.4g [char::pin_capacitance 9.9e-15 fall 0.495]] \
         [ct::error_of {char::pin_capacitance -4.95e-15 rise 0}] \
         [ct::error_of {char::pin_capacitance -4.95e-15 rise {}}]
} -result {1e-14 2e-14 {char: input swing "0" V is not a positive number} {char: input swing "" V is not a positive number}}

test char-9.18 {Liberty: the levels of a pin with levels in its group, none for one without} -body {
    set caps {A {rise 1e-14 fall 1e-14} A_b {rise 2e-14 fall 2e-14}}
    set diff [char::liberty_cell [ct::small_diff] [ct::diff_levels [ct::typ_corner]] {} \
        $caps {{{A 0 A_b 1} 1e-12}} 1]
    set inv [char::liberty_cell [ct::small_inv] {} {} {A {rise 1e-14 fall 1e-14}} \
        {{{A 0} 1e-12}} 1]
    lmap text [list $diff $inv] {
        lmap line [ct::lines_of $text {pin \(A|driven}] { string trimright $line " \{" }
    }
} -result {{{pin (A)} {/* driven from 2.805 V to 3.3 V */} {pin (A_b)} {/* driven from 2.805 V to 3.3 V */}} {{pin (A)}}}

test char-9.19 {the library header says how the inputs are driven} -body {
    set text [char::liberty_library [ct::typ_corner] test_lib {} {0.0186 0.05} {0.01 0.02} test]
    lindex [split $text \n] 2
} -result {/* Extracted netlists (signoff extract); each input a straight ramp from rail to rail, or between the levels that the limits give its pin (noted in the pin group), indexed by its 20-80 % time; input thresholds are % of that swing. */}

file delete -force $ct::scratch
cleanupTests
