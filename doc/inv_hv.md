# inv_hv

Datasheet of the static inverter of the `fulldiff_hv` library: thick-oxide
devices at 3.3 V, one row high and two sites wide, on the row template.
Schematic `xschem/inv_hv.sch`, layout `layout/inv_hv.tcl`, arcs
`char/inv_hv.tcl`, Liberty `lib/fulldiff_hv_CORNER.lib`, Verilog
`verilog/inv_hv.v`. Lengths are in um.

## 1. Design

The cell is a CMOS inverter of two fingers a device, with the drain in the
middle and the sources on the sides. The table lists the devices, as in the
schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain, gate, source |
|---|---|---|---|---|---|
| M1 | sg13_hv_nmos | 2.0 | 0.6 | 2 | Y; A; VSS |
| M2 | sg13_hv_pmos | 4.0 | 0.5 | 2 | Y; A; VDD |

Both devices have the least length that the kit's process specification
rates for 3.3 V. The layout, the taps in every site and the rails are those
of the row template (`doc/template.md`, with a drawing of this cell).

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Capacitance, typical | Capacitance, slow |
|---|---|---|---|---|
| `A` | input | Metal1 | 13.30 fF | 12.73 fF |
| `Y` | output | Metal1 | | |
| `VDD` | inout | Metal1 rail at y = 5.04 | | |
| `VSS` | inout | Metal1 rail at y = 0 | | |

The capacitance is the Liberty's, charge over swing from the extracted
netlist (`doc/measurements.md`, section 6.3); rise and fall agree within
0.01 %.

## 3. Timing

The tables of both Liberty files hold 9 input transitions (18.6 ps to
2.5 ns) by 8 loads (1 fF to 100 fF), measured from 50 % to 50 % and from
20 % to 80 % (`doc/measurements.md`, section 6). The first table gives
delay and transition at 18.6 ps input transition, the least index of the
kit's own tables, at the corners of the specification: typical (tt,
3.3 V, 25 C) and slow (ss, 3.0 V, 125 C).

| Load | Corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| 5 fF | typical | 35.1 ps | 32.1 ps | 26.6 ps | 20.6 ps |
| 10 fF | typical | 47.9 ps | 43.0 ps | 42.8 ps | 33.7 ps |
| 30 fF | typical | 95.7 ps | 83.9 ps | 107.4 ps | 86.5 ps |
| 5 fF | slow | 52.1 ps | 47.6 ps | 41.8 ps | 32.7 ps |
| 10 fF | slow | 71.8 ps | 64.5 ps | 67.1 ps | 53.5 ps |
| 30 fF | slow | 145.4 ps | 127.4 ps | 168.2 ps | 136.5 ps |

The second table gives the kit's `sg13g2_inv_1` from its own Liberty at the
same input transition and loads: typical at 1.2 V and 25 C, slow at 1.08 V
and 125 C. Both libraries measure at 50 % and from 20 % to 80 %.

| Load | Corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| 5 fF | typical, 1.2 V | 32.1 ps | 29.2 ps | 28.4 ps | 21.9 ps |
| 10 fF | typical, 1.2 V | 46.4 ps | 40.9 ps | 48.1 ps | 36.4 ps |
| 30 fF | typical, 1.2 V | 103.2 ps | 86.7 ps | 127.3 ps | 94.9 ps |
| 5 fF | slow, 1.08 V | 46.1 ps | 42.8 ps | 42.6 ps | 34.4 ps |
| 10 fF | slow, 1.08 V | 68.4 ps | 61.8 ps | 73.5 ps | 58.8 ps |
| 30 fF | slow, 1.08 V | 156.7 ps | 137.0 ps | 197.0 ps | 157.0 ps |

(`tclsh tcl/libtable.tcl LIB CELL A Y 18.6 5 10 30` on each library,
commit 70271dd.) At 3.3 V the thick-oxide inverter drives a load about as
fast as the kit's smallest core inverter does at its own supply: up to 13 %
slower at 5 fF, and 3 % to 16 % faster at 30 fF. It pays with 2.7 times the area and 4.6 times the
input capacitance. The Verilog model's path delay, (A => Y) = (0.073,
0.061) ns, is the typical table's value at 0.1 ns and 10 fF.

## 4. Power

The table gives the leakage of each input state and the energy of one
cycle of A (rise and fall) beyond the load's C V^2, at 18.6 ps and 10 fF,
from the Liberty, with the kit's inverter beside it.

| Figure | `inv_hv` typical | `inv_hv` slow | `sg13g2_inv_1` typical, 1.2 V | `sg13g2_inv_1` slow, 1.08 V |
|---|---|---|---|---|
| Leakage, A = 0 | 0.138 pW | 22.2 pW | 43.5 pW | |
| Leakage, A = 1 | 1.248 pW | 195.2 pW | 82.5 pW | |
| Leakage, mean | 0.693 pW | 108.7 pW | 63.0 pW | 306.5 pW |
| Internal energy, one cycle, 10 fF | 61.2 fJ | 53.5 fJ | 3.4 fJ | 2.9 fJ |
| Load's C V^2 at 10 fF | 108.9 fJ | 90.0 fJ | 14.4 fJ | 11.7 fJ |
| Area | 14.515 um2 | | 5.443 um2 | |

At 25 C the thick oxide leaks about a hundredth of the core inverter. The
energy of a cycle is ten times the core inverter's, most of it the square
of the supply. The leakage was checked against the drain currents of the
off devices at a DC operating point (`doc/measurements.md`, section 6.9).

## 5. Sign-off

signoff's drc, lvs, pex, lef, original, abutment, logic, liberty and arcs
checks pass for the cell at both corners, and its committed LEF, Liberty
and Verilog equal fresh builds (rebuilt). The arcs check simulated, at
commit 70271dd, one delay and one transition point of each table, the
capacitance, both leakage states and the energy of a cycle, each within
0.6 % of the Liberty. The Liberty fault of the plan (load and transition
axes swapped in the `cell_fall` table, `tests/faults/liberty_axes_swap.patch`)
is caught by arcs.
