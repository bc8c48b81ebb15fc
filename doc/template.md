# fulldiff_hv row template

Datasheet of the row that every row cell of the `fulldiff_hv` library is
drawn on, and of the pitch that blocks keep to. The values are set in
`layout/template.tcl`; the site LEF `lef/fulldiff_hv_site.lef` is written from
them by `fulldiff layout`. Lengths are in um, heights are measured from the
VSS rail's centre line (the cell's lower edge, y = 0).

## 1. Design

The row carries thick-oxide cells (sg13_hv_nmos, sg13_hv_pmos) at 3.3 V:
nMOS in the lower half over the substrate, pMOS in the upper half in NWell.
Each cell holds its own taps: a ptap1 segment centred on the VSS rail and an
ntap1 segment centred on the VDD rail, one segment per site. Rows are
flipped in turn and share rails, so the taps of the row above and below lie
on the same rail. Because every cell draws the same segment in every site,
the taps from both rows overlap exactly and their contacts coincide.
ThickGateOx and DigiBnd cover every cell whole.

The drawing below is made from the layout of `inv_hv` (two sites) by
`tclsh doc/draw_cell.tcl build/mag inv_hv` after `fulldiff layout inv_hv`;
it is `doc/inv_hv_drawing.txt`, reproduced here.

```
INV_HV_DRAWING
```

## 2. Values

The table lists every value of the template.

| Item | Value | Rule or reason |
|---|---|---|
| Site | `fulldiff_hv_site`, CLASS CORE, SYMMETRY Y | |
| Site width | 1.44 (3 Metal2 tracks of 0.48) | narrowest DRC-clean tapped cell, section 3 |
| Row height | 5.04 (12 Metal1 tracks of 0.42) | least that holds `inv_hv` at the plan's gate lengths, section 4 |
| Metal1 rails | 0.44 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), full cell width | |
| Metal1 pin tracks | y = 0.42 k (rails on tracks 0 and 12) | kit's technology LEF pitch |
| Metal2 pin tracks | x = 0.24 + 0.48 k | kit's technology LEF pitch |
| Metal3 bias and clock tracks | y = 1.68, 2.52, 3.36 (Metal1 tracks 4, 6, 8), never on the rails | |
| ptap1 segment | Activ 0.84 x 0.30, x from 0.30 to 1.14 in every site, centred on y = 0 | TGO.a 0.27 to the cell side |
| ntap1 segment | the same, centred on y = 5.04 | |
| nMOS Activ band | y from 0.60, fingers up to 1.00 tall | pSD.j1 0.40 from the ptap1's pSD |
| NWell lower edge | y = 1.91, full cell width | NW.d1 inside DigiBnd, 0.31 |
| NWell upper edge | y = 5.81 (0.77 above the VDD centre) | NW.e1 around the ntap1 |
| pMOS Activ band | y from 2.40, fingers up to 2.00 tall | pSD.i1 and pSD.j1 (0.40 + 0.40 above the nMOS) |
| pSD of the pMOS | ends 0.40 past the pMOS gate, at least 0.155 inside each cell side | pSD.b 0.31 between cells in any flip |
| ThickGateOx | x from 0 to the cell width, y from -0.43 to 5.47 | TGO.a, TGO.c; 0.43 holds the grow-min of the tap |
| DigiBnd (GDS 16/0, Magic `digisub`) | the cell's abutment box | section 5 |
| Cell boundary | prBoundary (189/4) from the abutment box | |

Blocks (LEF CLASS BLOCK) are a whole number of rows high and sites wide,
with their rails at the row rails' heights; a block of n rows has VSS at
y = 0 and rails every 5.04.

## 3. Site width

The site width is the width of the narrowest DRC-clean cell that holds
ntap1, ptap1 and both rails, rounded up to whole Metal2 tracks (first design
review, finding R5). It was measured by drawing such cells, 2, 3 and 4 tracks
wide (`tests/cases/site_probe.tcl`), and judging them with signoff's drc
check (`make site-probe`, which runs `signoff run tests/cases/site_probe.toml
--only drc -v`):

| Probe | Width | Result |
|---|---|---|
| `site_probe_2` | 0.96 | fails NBL.a (the nBuLay that ntap1 generates under the 0.96 NWell), Act.d, pSD.k |
| `site_probe_3` | 1.44 | no violation |
| `site_probe_4` | 1.92 | no violation |

The site is therefore 3 tracks, 1.44. Every gap that a placer leaves is a
whole number of sites, which a tapped `fill_hv` of one site fills.

The same probes placed side by side and above one another fail signoff's
abutment check (Act.b, pSD.b, CntB.b2 and others): each probe draws its tap
segment to its own width, so the segments of two rows overlap only in part.
That is why the template draws one identical tap segment per site; with it,
`inv_hv` passes the abutment check in CI, and 3- and 6-track tap cells drawn
the same way passed it beside `inv_hv` when the template was made.

## 4. Row height, with and without DigiBnd

Inside DigiBnd the NWell rules NW.c1, NW.d1, NW.e1 and NW.f1 relax to 0.31,
0.31, 0.24 and 0.24 (*SG13G2 Layout Rules*, section 8.1). The row height is
set by the vertical stack of `inv_hv`, the widest row cell drawn so far:

| Stack | With DigiBnd | Without DigiBnd |
|---|---|---|
| ptap1 Activ top | 0.15 | 0.15 |
| nMOS Activ | 0.60 to 1.60 | 0.60 to 1.60 |
| NWell edge | 1.91 (NW.d1 0.31) | 2.22 (NW.d1 0.62) |
| pMOS Activ | 2.40 to 4.40 (pSD rules) | 2.84 to 4.84 (NW.c1 0.62) |
| ntap1 Activ bottom, least | 4.83 | 5.27 |
| Row height | 5.04, 12 tracks | 5.46, 13 tracks |
| Site width | 1.44, 3 tracks | at least 1.92, 4 tracks (NW.e1 0.62 at the tap's ends) |

Both were drawn: `inv_hv` at 12 tracks with DigiBnd passes signoff's drc,
and at 13 tracks without DigiBnd (template values NW 0.62, DigiBnd off) it
passes every rule but NW.e1 at the ends of its ntap1 segments, which is the
width item of the last line. Without DigiBnd the row would be 8 % taller
and a site 33 % wider.

## 5. DigiBnd and the extraction of the taps

DigiBnd is drawn in Magic as `digisub`, which the kit's extraction rules
take out of the global substrate. Its effect on the taps was checked by
extracting `inv_hv` with and without it:

- Magic's hierarchical extraction of the `.mag` views (`extract all`,
  `ext2spice lvs`): with `digisub` the nMOS device cell loses its substrate
  port and its body lands on a global node `sub`, no longer on VSS; without
  `digisub` the body is VSS. This extraction is wrong with DigiBnd.
- The flat extraction of the GDS that signoff's lvs and pex checks run (and
  that every simulation of the project uses): the nMOS body is VSS and the
  pMOS body VDD, the same with and without DigiBnd, and lvs matches.

The project extracts only through signoff, flat, so DigiBnd is used. Any
future hierarchical extraction of `.mag` views must not be trusted for
bodies inside DigiBnd.

## 6. Known tool behaviour

Magic stores the ThickGateOx hint as a property; on reading a `.mag` file
back it warns "Mask-hint property number of values is not divisible by
four" and drops it. The GDS written by `fulldiff layout` holds the full
ThickGateOx; flows that read the `.mag` views back (not used yet) would lose
it.
