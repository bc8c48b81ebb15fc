# fulldiff_block

Datasheet of the routed block of the `fulldiff_hv` library. The block
shows that the row cells place, route, and pass DRC and LVS in a real
block. Netlist `block/fulldiff_block.v`, constraints
`block/fulldiff_block.sdc`, floorplan `block/floorplan.tcl`, scripts
`block/route.tcl` (OpenROAD), `block/nbl.tcl` (OpenROAD) and
`block/stream.tcl` (Magic). `make block` builds it. Lengths are in um.

## 1. Design

The block holds two inverter trees of `inv_hv`, one for each of the inputs
`a` and `b`, with 17 cells in each tree. The table gives the levels of one
tree.

| Level | Cells | Fanout of each | Drives |
|---|---|---|---|
| chain | `c0`, `c1`, `c2` | 1, then 4 from `c2` | the next cell |
| spread | `f0` to `f3` | 1, 2, 3 and 4 | the leaves |
| leaves | 10 | 1 | one output port each |

A converter joins them: `diff2cmos_hv` reads the current-mode pair `d`
and `d_b` and drives one `inv_hv`, whose output is the port `yd`.

The block has 36 cells, 25 signal ports (`a`, `b`, `d`, `d_b`, `ya00` to
`ya33`, `yb00` to `yb33` and `yd`), and the supply ports `VDD` and `VSS`.
Each row cell that is drawn joins this netlist. The scripts read every
committed `lef/*.lef`, so they take a new cell unchanged. Today `inv_hv`
and `diff2cmos_hv` are the row cells that are drawn.

The constraints set a 400 MHz virtual clock and loads of 5 fF to 30 fF on
the outputs, the workload of the specification. Nothing uses them yet:
`route.tcl` reads no Liberty, though `inv_hv` and `diff2cmos_hv` have
it, and reads the constraints only to check the port names, with units
set to ns and pF.

## 2. Floorplan and placement

The core is 6 rows of 28 `fulldiff_hv_site` sites (1.44 by 5.04), with
margins of 3 sites at each side and 1 row at the top and bottom. The rows
alternate R0 and MX, so two neighbouring rows share a rail. The core's
origin lies on both routing grids: 5.04 is 12 Metal1 tracks, and 1.44 is 3
Metal2 tracks.

Placement runs in four steps, each with fixed settings:

1. global placement at a target density of 0.60;
2. detailed placement, then mirroring to shorten wires;
3. the nBuLay repair of `block/nbl.tcl`, below;
4. `check_placement`, which stops the run on any fault.

The nBuLay rule needs this care. Magic writes nBuLay under the whole NWell
of each row cell, and the NWell reaches 0.77 past the VDD rail. NBL.b asks
1.5 between nBuLay regions, so a gap of one site (1.44) between two cells
fails drc. Such a gap can lie between two cells in one row. It can also lie
between two cells in the two rows that share a VDD rail, because their
nBuLay meets in one band about that rail. `check_placement` refuses the
first kind, and OpenROAD's detailed placer avoids it, but neither sees the
second kind. Given two cells one site apart in one row, the detailed placer
moved one of them to the other row, which left a gap of the second kind
(test 3.2b of `tests/block.test`). The first routed build, before the
repair existed, had one such gap, and signoff's routed drc failed on NBL.b
at (26.64, 20.16).

`nbl::repair` therefore moves single cells by one or two sites. It counts
gaps under 1.5 of both kinds: those in the band of each VDD rail, over both
rows, and those inside one row, which include a gap that a cell of the
other row bridges (a notch). It moves only row cells (LEF class CORE) that
are not fixed. A block macro stays in place, and its nBuLay is taken to
reach its sides, as that of `dycml_xor2_hv` does. A move is kept only when
it stays in the cell's row, overlaps nothing, and lowers the count. The
repair stops after 100 moves, and the run fails if a gap is left. Both
measures stand until `fill_hv` exists to fill the gaps. In the build of
section 5, the repair moved one cell.

## 3. Power grid

Each row boundary carries a Metal1 rail 0.44 wide, laid by `pdngen` over
the cells' own rails. The boundaries alternate between VDD and VSS. Six
Metal4 straps cross the rails, each 1.20 wide, in three pairs of VDD and
VSS:

- the pairs are 14.40 apart;
- within a pair, the straps are 2.88 apart, centre to centre;
- each strap spans the core's height.

A via stack (Via1, Via2, Via3) joins each strap to each rail of its own
net. The straps themselves are the block pins `VDD` and `VSS`, on Metal4.
There is no ring and no upper-metal grid: the block is 43 wide, and the
phase-detector slice (plan step 12) will choose its own grid.

## 4. Routing

Signal nets route on Metal2 to Metal4; Metal1 is left to the cells and
rails. Tracks follow the kit's technology LEF:

| Layers | Preferred direction | Pitch | Pitch across |
|---|---|---|---|
| Metal1, Metal3, Metal5 | horizontal | 0.42 | 0.48 |
| Metal2, Metal4 | vertical | 0.48 | 0.42 |

The flow platform's `make_tracks` sets Metal1 to 0.48 and Metal2 to 0.42,
the swap of these, so `route.tcl` makes its own. Signal pins sit on the die
edge: Metal2 on the top and bottom, Metal3 on the sides.

The routers run with fixed settings: 50 congestion iterations for global
routing, and 64 iterations with seed 7 for detailed routing. The run
fails when the detailed router leaves any violation, or when any net with
two or more pins has no wire.

## 5. Figures

`route.tcl` writes the figures below to `build/block/fulldiff_block.rpt`.
They come from `make block` at commit a50b098, which prints them; CI prints
them in its block stage.

| Figure | Value |
|---|---|
| Die | 48.96 x 40.32 (1974.1 um2) |
| Core | 40.32 x 30.24 (1219.3 um2), 6 rows |
| Cells | 35 `inv_hv`, 1 `diff2cmos_hv` |
| Cell area | 616.9 um2 |
| Utilisation of the core | 50.6 % |
| Nets | 42, with `VDD` and `VSS` |
| Block pins | 27 |
| Signal wire | 569.0: Metal2 303.9, Metal3 265.1 |
| Routed layers | signals on Metal2 and Metal3 (Metal4 was allowed, and unused); power on Metal1 and Metal4 |
| Cells moved by the nBuLay repair | 0 |
| Time | route and stream 3.6 s together |

The run is repeatable: two runs gave equal DEFs (test 1.4 of
`tests/block.test`).

Two figures were compared with a second source (tests 1.2 and 1.3 of
`tests/block.test`):

- **Utilisation** was checked by hand from the floorplan:
  (35 x 2.88 + 21.60) x 5.04 / (28 x 1.44 x 6 x 5.04) = 50.6 %.
- **Wire length** was checked against the DEF. The sum of the DEF's
  routed segments, |dx| + |dy| for each, is 571.6. `report_wire_length`
  gives 569.0, 0.5 % less, and the test allows 2 %.

## 6. Sign-off

signoff's `[routed]` check reads `build/block/fulldiff_block.odb` and
`build/block/fulldiff_block.gds`. At commit a50b098, it gave these results
(`signoff run signoff/fulldiff.toml --only routed`):

- drc: no violation in the kit's KLayout deck;
- lvs: 83 devices match;
- `uses/inv_hv` and `uses/diff2cmos_hv`: the block uses each cell as now
  drawn.

The check also asks for every row cell of the locked list. The five that
are not drawn yet (`buf_hv`, `tie_hv`, `tap_hv`, `fill_hv`,
`cmos2diff_hv`) each stand in `signoff/pending` with their plan step.

Magic streams the GDS. It reads the cells' fresh GDS after
`gds readonly true`, which keeps them as drawn, then the kit's technology
LEF, then the committed cell LEF, and last the DEF. Magic drops the
routed vias if the technology LEF comes after the DEF.

## 7. Not run

The block is not signed off for these; each waits on a part that does not
exist yet:

- **Timing:** no static timing and no timing-driven placement: the
  script reads no Liberty. The row cells with Liberty (`inv_hv`,
  `diff2cmos_hv`) would allow it; the current-mode inputs `d` and `d_b`
  would need their levels in the constraints first.
- **Antennas, density and IR drop:** signoff's routed check notes that it
  judges none of these, and the project runs no check of its own for them.
- **Fill:** no filler cells are placed; `fill_hv` is plan step 11.
- **Macros with nBuLay of their own net:** the repair takes each block
  macro's nBuLay as reaching its sides, on the cells' net. An npn13G2 in a
  macro has nBuLay on its collector, which needs 3.2 from other nBuLay
  (NBL.c) and its own distance from NWell (NBL.d). No such macro is placed
  yet; the phase-detector slice (plan step 12) needs a rule for it, listed
  in `signoff/pending`.
- **A floorplan that places but cannot route:** the test of too small a die
  (test 2.5 of `tests/block.test`) fails at global placement. No floorplan
  was found that placed and then failed in the router: 2 rows of 34 sites,
  the full 100 %, routed clean. The router's own failure paths are tested
  on their parts (tests 3.10 to 3.14).

## 8. Workarounds in the scripts

Each workaround is named at its place in the script, with its reason.

| Workaround | Script | Reason |
|---|---|---|
| Tracks made from the technology LEF's pitches | `route.tcl` | The flow platform's `make_tracks` swaps the Metal1 and Metal2 pitches. |
| `set_cmd_units -time ns -capacitance pF` before `read_sdc` | `route.tcl` | With no Liberty read, OpenSTA takes SDC values in s and F. |
| Error text taken from the step's own output | `route.tcl` | An OpenROAD error leaves only its code (such as `DRT-0509`) in the Tcl error. |
| Layers given by `set_routing_layers` alone | `route.tcl` | `detailed_route -bottom_routing_layer` is refused as deprecated (DRT-0509). |
| nBuLay repair across rows | `nbl.tcl` | NBL.b, section 2; `check_placement` sees only gaps inside one row. |
| `gds readonly true` before the cells' GDS | `stream.tcl` | Otherwise Magic redraws the cells, and the block's `inv_hv` differs from the cell's. |
| Technology LEF read before the DEF | `stream.tcl` | Otherwise Magic drops the routed vias. |
