# Bola

Bola reads a cell's layout in Magic and its LEF in its own Tcl reader, and reports every place where the two disagree. Release 1 has five checks (pins, boundary, class, grid and area). The checks of release 2 stand in signoff/pending under their `bola:` keys.

```
bin/bola LAYOUT LEF [--cell NAME] [--tech-lef FILE] [--checks LIST] [--json FILE]
bin/bola --list FILE [--tech-lef FILE] [--checks LIST] [--json FILE]
```

LAYOUT is a .mag file or a GDS file. The cell is LAYOUT's file name without its extension unless `--cell` names it, and the LEF must hold a MACRO of that name. The technology LEF defaults to the kit's sky130_fd_sc_hd__nom.tlef, which gives the manufacturing grid, each layer's type and AREA, and the sites. `--checks` takes a comma-separated subset of the five checks. A list file names one cell a line (`LAYOUT LEF [CELL]`, `#` for comments), and every cell of the list is judged in one Magic session, because starting Magic takes most of the time of a one-cell run.

bin/bola starts Magic 8.3 in batch mode with the kit's sky130A setup, in a run folder of its own under `$TMPDIR` (or /tmp), and prints the report that Magic leaves there. The same procedures load into an interactive Magic session with `source bola/bola.tcl`, and `bola::main {LAYOUT LEF ...}` prints the report and returns the exit status.

## Report

Each finding is one line: the check, the cell, the object (pin and layer, or the LEF statement), what disagrees, and where in microns.

```
pins dp_and2 A/met2: label is not on drawn met2 at (4.05, 1.02)
area dp_and2 A/met2: pin piece of 0.0672 um² is under the met2 AREA of 0.0676 um² at (3.31, 0.835)
bola: 2 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)
```

The last line counts the findings and names the checks that were run and those that were not, with the reason. `--json` writes the same findings as JSON lines with the fields check, cell, object, message, x and y, and a cell that could not be read as a line with cell and error.

| exit status | meaning |
|---|---|
| 0 | every cell judged, no finding |
| 1 | every cell judged, at least one finding |
| 2 | a missing or unreadable input (layout, LEF, technology LEF, list, a cell that the LEF or the GDS does not hold), a bad argument, or Magic stopping before the report was complete |

A cell that cannot be read is named in a line `bola: error: CELL: ...`, and the other cells of a list are still judged. A layout without a drawn boundary is judged, and the boundary check reports it.

## Reading the LEF

bola/lef.tcl reads LEF in Tcl and keeps every number exact. Lengths become integers in units of 0.1 nm, which holds half a step of the 0.005 um grid, and areas become integers in units of 1e-6 um², because Magic and the kit print antenna areas with six decimals. A length with more than four decimals or an area with more than six, a word where a number must stand, an unknown statement inside a MACRO, PIN or PORT, an END with the wrong name and a file that ends inside a block are input errors that name the file and line. Statements of the technology LEF that the checks do not use are skipped to their `;`. Rectilinear polygons are cut into rectangles. A polygon with a slanted edge is kept and reported by the pins check as not judged. A VIA in a PORT is placed from the fixed vias of the technology LEF.

Magic's own `lef read` is not used, because it puts shapes on Magic's internal grid and would hide a half-grid shift.

## Reading the layout

bola/layout.tcl loads the cell in Magic, reads its FIXED_BBOX property (Magic turns a GDS prBoundary shape into that property), flattens it into a scratch cell and saves that cell as a .mag file, which gives every shape and label with its exact coordinates. Labels of the flattened subcells are not ports there, so only the cell's own port labels count.

For every port label, the net is selected through Magic's own connectivity: the box is put on the label's centre, `select net` starts from the type found there (on li1 this can be a contact rather than li1 itself), and the selection is saved and read back. Each Magic type is turned into the LEF layers that it carries, as the contact section of the technology file gives them (met1 is metal1 with every mcon and via1 on it). The material of the net on each layer is the union of all its labels' selections. A selection that does not hold the label's centre is dropped, because Magic also selects paint next to the box when none lies under it.

Magic's GDS input turns a pin shape (GDS purpose 16) into metal of its layer, so a label moved off its metal would still sit on metal, its own pin shape (design review B2). For a GDS layout, bola/gds.tcl therefore reads the drawn shapes (purpose 20) of li1, met1 to met5 and nwell again, flattened through every SREF and AREF, and each net keeps only the metal that is drawn. A GDS shape that cannot be cut into rectangles (a slanted polygon, a round-ended path, a rotation other than a multiple of 90 degrees) is reported by the pins check as not judged, and the nets then keep Magic's metal.

## Checks

| check | what must hold |
|---|---|
| pins | Every labelled port has a PIN and every PIN a labelled port. Every PORT shape lies on drawn metal of its layer that belongs to a net labelled with the pin's name, and inside the pin's port labels on that layer. At each label, the PIN's width across the wire equals the drawn wire's. |
| boundary | SIZE equals the drawn boundary, and ORIGIN puts its lower-left corner at (0, 0). |
| class | CLASS BLOCK carries no SITE. CLASS CORE carries a SITE that the technology LEF defines. |
| grid | Every coordinate of SIZE, ORIGIN, PORT and OBS is a whole multiple of MANUFACTURINGGRID. |
| area | Every connected piece of a pin on a routing layer has at least that layer's AREA. Shapes that share an edge are one piece, and shapes that meet only at a corner are two. |

The width at a label is measured across the wire, which runs along the longer of the two runs of drawn metal through the label's centre. It is the width of the widest rectangle of drawn metal that runs the whole length of the label and holds its centre line, so that a contact landing under part of the label does not widen the wire (design review B3). The PIN's width is measured in the same way on its shapes. A PIN that covers only part of the label, and a label that reaches past the end of its wire, are findings of their own.

The checks of release 2:

| check | what must hold | fault that proves it |
|---|---|---|
| obs | Routing metal that is not under a PIN of its own net lies under OBS of the same layer. | an OBS deleted over met1 |
| access | Every pin has an on-track point from the layer above where the kit's via lands inside the pin and clear of OBS and other nets. | a pin fully covered |
| mustjoin | Metal pieces that only same-named labels join are separate PINs, all but one declaring MUSTJOIN to the first. | a split label without MUSTJOIN |
| antenna | ANTENNAGATEAREA and ANTENNADIFFAREA agree within 1% with the gate and diffusion areas on the pin's net in the extracted netlist. | ANTENNAGATEAREA halved |
| abutment | In a row, neighbours meet with rails and n-well edges at the template's positions and widths, in every flip that the row uses. | own case: a rail 0.05 um low |
| wells | Every n-well region of a row or macro holds an n-tap on VDD and every p-region a p-tap on VSS, and every diffusion lies within 15 um of such a tap in its own well or substrate. | one tap removed from a row of several |

## Faults

Each fault is a patch in tests/cases/faults/ and a `[[fault]]` of signoff/slices.toml, which applies it to a copy of the project, runs Bola on dp_and2 there and requires the finding below. On a clean copy the same command must report nothing.

| fault | patch | finding |
|---|---|---|
| label_off_metal | label A drawn 0.6 um right of its pad (slices/draw.tcl) | `pins dp_and2 A/met2: label is not on drawn met2` |
| site_added | `SITE unithd` in the CLASS BLOCK LEF | `class dp_and2 SITE: CLASS BLOCK carries SITE unithd` |
| pin_half_grid | pin A moved 0.0025 um in the LEF | `grid dp_and2 A/met2: RECT 3.3125 0.835 3.5925 1.205 has 3.3125 3.5925 off the 0.005 um grid` |
| pin_under_area | pin A cut to 0.28 x 0.24 um in the LEF | `area dp_and2 A/met2: pin piece of 0.0672 um² is under the met2 AREA of 0.0676 um²` |

## Runs

- `make` runs Bola on every slice (from its .mag and from its GDS) and on every array (from its GDS) against the committed LEFs. It fails on any finding.
- `make kit` runs Bola on every cell of sky130_fd_sc_hd, each read in place from the kit's .mag and library LEF, and writes doc/kit_findings.md. Findings there are reported, not required to be zero, and a cell that cannot be judged fails the run.
- `make kit-ci`, part of `make test`, runs the twenty kit cells of tests/cases/kit_cells.txt in the same way.

On the kit, most findings come from the kit's labelling, which differs from ours. Most kit cells mark a pin with 0.17 um square labels on li1, and their PINs cover the whole li1 of the net, so the pins check reports PIN area past the labels. Some cells carry li1 labels for a pin that the LEF gives on met1 only, The probe cells (probe_p_8, probec_p_8) label pins on vias and hold met5 pin pieces under the met5 AREA, and tapvgnd_1 and tapvgnd2_1 have a met1 piece of VPB under the met1 AREA.

## Rules added by the second reading of the plan

- The pins check compares each PORT shape with the pin's port-label rectangles on the same layer, not only with the net's metal. A LEF from plain `lef write`, whose pin A of dp_and2 holds the met2 pad with all the met1 and li1 below it, is reported, and so is a pad stretched along its own wire. The pins check has both as cases.
- The mustjoin check finds split nets from connectivity through routing metal and cuts only (li1, mcon, met1 to met5 and their vias). Diffusion, wells and the substrate join nothing. Magic's extraction puts every p-tap on the one substrate node, so dp_rows_vdd with its VSS strap left out passes LVS (run recorded in doc/design_review.rst, R2-2) and must still be reported here. The check has that array as a case.
- The wells check measures the distance from every diffusion to the nearest tap of its own well or substrate, tied to the right supply, against the 15 um of the kit's LU.2 and LU.3 rules. A merged n-well that still holds other taps does not make up for a missing one. The tap-removed fault removes a single tap from a row of several.
