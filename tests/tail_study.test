# ----------------------------------------------------------------------
# tail_study.test -- netlist scaling and result reading of the study
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (or tclsh tests/tail_study.test alone)

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl tail_study.tcl]

namespace eval ts {
    variable netlist {.subckt cml_xor2_hbt A A_b B B_b VBQ Y Y_b VDD VSS
XR1 VDD Y VSS rsil w=0.5e-6 l=60e-6 m=1 b=0
XQ1 Y A eu1 VSS npn13G2 Nx=1
XR3 et VSS VSS rsil w=0.5e-6 l=86e-6 m=1 b=0
XR13 a b VSS rsil w=0.5e-6 l=10e-6 m=1 b=0
.ends}
    variable head {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|}
}

proc ts::error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# ----------------------------------------------------------------------
# 1. scale_lengths
# ----------------------------------------------------------------------
test tail-1.1 {named resistors scaled, R13 not taken for R1, the rest kept} -body {
    tail_study::scale_lengths $ts::netlist {R1 1.5 R3 0.75}
} -result {.subckt cml_xor2_hbt A A_b B B_b VBQ Y Y_b VDD VSS
XR1 VDD Y VSS rsil w=0.5e-6 l=9e-05 m=1 b=0
XQ1 Y A eu1 VSS npn13G2 Nx=1
XR3 et VSS VSS rsil w=0.5e-6 l=6.45e-05 m=1 b=0
XR13 a b VSS rsil w=0.5e-6 l=10e-6 m=1 b=0
.ends}

test tail-1.2 {a resistor that is not in the netlist fails} -body {
    ts::error_of {tail_study::scale_lengths $ts::netlist {R9 2}}
} -result {tail_study: the netlist has 0 lines of XR9, not 1}

test tail-1.3 {a device without l= fails} -body {
    ts::error_of {tail_study::scale_lengths $ts::netlist {Q1 2}}
} -result {tail_study: XQ1 has no l= value}

test tail-1.4 {a factor that is no positive number fails} -body {
    ts::error_of {tail_study::scale_lengths $ts::netlist {R1 -1}}
} -result {tail_study: factor "-1" of R1 is not a positive number}

# ----------------------------------------------------------------------
# 2. read_table and missed
# ----------------------------------------------------------------------
test tail-2.1 {missed gating rows, first and last; stretch rows left out} -body {
    tail_study::missed [tail_study::read_table "$ts::head
| least swing | at least 15 | 14.9 | % of VDD | typ | 14.9 | 15.2 | missed on the schematic |
| droop | at most 5 | 1.2 | % of VDD | typ | 1.1 | 1.2 | met on the schematic |
| target | at least 20 | 15.3 | % of VDD | typ | 15.3 | 15.3 | missed on the schematic (stretch) |
| Vce hot | at most 1.4 | 1.41 | V | typ | 1.3 | 1.41 | missed on the schematic |"]
} -result {{least swing (missed on the schematic)} {Vce hot (missed on the schematic)}}

test tail-2.2 {every gating row met} -body {
    tail_study::missed [tail_study::read_table "$ts::head
| droop | at most 5 | 1.2 | % of VDD | typ | 1.1 | 1.2 | met on the schematic |"]
} -result {}

test tail-2.3 {a garbled table line fails} -body {
    ts::error_of {tail_study::read_table "$ts::head
| droop | at most 5 | 1.2 | met |"}
} -result {tail_study: table line "| droop | at most 5 | 1.2 | met |" has 4 cells, not 8}

test tail-2.4 {a table without rows fails} -body {
    ts::error_of {tail_study::read_table $ts::head}
} -result {tail_study: the table holds no row}

test tail-2.5 {a figure missing from a run log fails} -body {
    ts::error_of {tail_study::figure "energy_fj = 10957\n" delay_ps_max}
} -result {tail_study: no number for delay_ps_max in the run log}

cleanupTests
