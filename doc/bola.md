# Bola

Bola reads a cell's layout in Magic and its LEF in its own Tcl reader, and reports every place where the two disagree. Release 1 has five checks (pins, boundary, class, grid and area). The checks of release 2 stand in signoff/pending under their `bola:` keys.

```
bin/bola LAYOUT LEF [--cell NAME] [--tech-lef FILE] [--checks LIST] [--json FILE]
bin/bola --list FILE [--tech-lef FILE] [--checks LIST] [--json FILE]
```

LAYOUT is a .mag file or a GDS file. The cell is LAYOUT's file name without its extension unless `--cell` names it, and the LEF must hold a MACRO of that name. The technology LEF defaults to the kit's sky130_fd_sc_hd__nom.tlef, which gives the manufacturing grid, each layer's type and AREA, and the sites. `--checks` takes a comma-separated subset of the five checks. A list file names one cell a line (`LAYOUT LEF [CELL]`, `#` for comments), and every cell of the list is judged in one Magic session, because starting Magic takes most of the time of a one-cell run. Each LEF of a list is read once, for the MACROs that the list asks of it, and an error in it fails every cell that names it.

bin/bola starts Magic 8.3 in batch mode with the kit's sky130A setup, in a run folder of its own under `$TMPDIR` (or /tmp), and prints the report that Magic leaves there. A `$TMPDIR` that is not a writable folder is an error of one line. The same procedures load into an interactive Magic session with `source bola/bola.tcl`, and `bola::main {LAYOUT LEF ...}` prints the report and returns the exit status.

## Report

Each finding is one line: the layout file it came from, the check, the cell, the object (pin and layer, or the LEF statement), what disagrees, and where in microns. The file is named because `make` judges every slice from its .mag and from its GDS in one list.

```
build/gds/dp_and2.gds: pins dp_and2 A/met2: label is not on drawn met2 at (2.81, 1.02)
build/gds/dp_and2.gds: area dp_and2 A/met2: pin piece of 0.0672 um² is under the met2 AREA of 0.0676 um² at (2.07, 0.835)
bola: 2 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)
```

The last line counts the findings and names the checks that were run and those that were not, with the reason. `--json` writes the same findings as JSON lines with the fields layout, check, cell, object, message, x and y, and a cell that could not be read as a line with layout, cell and error.

| exit status | meaning |
|---|---|
| 0 | every cell judged, no finding |
| 1 | every cell judged, at least one finding |
| 2 | a missing or unreadable input (layout, LEF, technology LEF, list, a cell that the LEF or the GDS does not hold, a MACRO that defines a PIN twice, a subcell of a .mag whose file cannot be read), a port label outside every shape of its cell, a bad argument, a run folder that cannot be made, or Magic stopping before the report was complete (a crash, or a cell too large for the memory the run is given) |

A cell that cannot be read is named in a line `bola: error: CELL (LAYOUT): ...` with the cause, and the other cells of a list are still judged. An empty file is named as empty, a file given as GDS that does not begin with a HEADER record as no GDS stream, and a LEF of comments only as holding no statement. A layout without a drawn boundary is judged, and the boundary check reports it. When Magic stops while a cell is judged, bin/bola names that cell and its file, and says "out of memory" when Magic's log shows a failed allocation.

## Reading the LEF

bola/lef.tcl reads LEF in Tcl and keeps every number exact. Lengths become integers in units of 0.1 nm, which holds half a step of the 0.005 um grid, and areas become integers in units of 1e-6 um², because Magic and the kit print antenna areas with six decimals. Zeros past the fourth decimal of a length or the sixth of an area are exact, as in the cell LEFs published with the SkyWater PDK (`SIZE 4.140000 BY 2.720000`). A digit other than zero there, a word where a number must stand, an unknown statement inside a MACRO, PIN or PORT, an END with the wrong name, a FOREIGN without a name or with an orientation that LEF does not define, and a file that ends inside a block are input errors that name the file and line. Statements of the technology LEF that the checks do not use are skipped to their `;`.

Every statement that LEF 5.8 allows in a MACRO is read:
- FIXEDMASK, EEQ and DENSITY are read and not judged. SITE may carry its pattern, and FOREIGN its point and orientation, which the boundary check judges.
- A RECT, POLYGON, PATH or VIA may carry MASK and ITERATE. ITERATE gives one shape for each step of its DO pattern.
- A rectilinear POLYGON is cut into rectangles. One with a slanted edge, a triangle among them, is kept and reported by the pins check as not judged, and the rest of the cell is judged.
- A PATH is as wide as the last WIDTH of its PORT or OBS, or the layer's WIDTH in the technology LEF, and reaches half its width past both ends. A PATH with a slanted segment is not judged.
- A VIA in a PORT is placed from the fixed vias of the technology LEF, and a RECT may lie on a cut layer (`LAYER mcon ;`). A point may stand in parentheses.
- A MACRO that defines a PIN twice is an input error for that MACRO only, and the other MACROs of the file are judged.

Magic's own `lef read` is not used, because it puts shapes on Magic's internal grid and would hide a half-grid shift.

Only the MACROs asked for are parsed. Every other MACRO is passed over up to its own `END name` line, and its PIN, PORT, OBS and DENSITY blocks must nest. A skipped MACRO that holds a quoted string, or whose blocks do not nest, is parsed in full, and one that never ends leaves the file cut off, which is an input error as before. Line numbers in messages stay those of the file. In a timed read on 792b105 (tclsh, one core, the mean of three reads), one MACRO of the kit's 1.4 MB library LEF took 0.13 s this way, and all 437 of them 1.15 s.

A line of plain ASCII whose every `;` stands apart from its neighbours, and which holds nothing that a Tcl list quotes, is split as a Tcl list; any other line is split by the word pattern, with comments and quoted strings kept whole. A RECT of four lengths that the file has given before is read at once from the cache of converted lengths. Both are only faster paths: tests/lef.test compares their tokens and shapes with those of the full path.

## Reading the layout

bola/layout.tcl reads the cell's boundary, its labels and the drawn shapes of every routing layer and cut, and bola/connect.tcl joins the shapes into connected pieces for every net at once. The checks take a net's metal from these pieces, and Magic's `select net` is not used.

| input | shapes | labels | boundary |
|---|---|---|---|
| .mag | a cell that places no subcell is read from its own file; otherwise Magic loads the cell, flattens it into a scratch cell and saves it, and bola/layout.tcl reads that file | the cell's own labels that carry a `port` line; labels of subcells are no ports once flattened | the FIXED_BBOX property, which Magic sets from prBoundary |
| GDS | bola/gds.tcl reads the drawn purposes only (li1 67/20, mcon 67/44, met1 68/20, via1 68/44, met2 69/20, via2 69/44, met3 70/20, via3 70/44, met4 71/20, via4 71/44, met5 72/20, nwell 64/20), placed through every SREF and AREF | bola/gds.tcl reads the cell's own texts by the rule below | the cell's own prBoundary shapes (235/4) |

Magic does not read a GDS at all. The kit's sky130A technology reads a GDS pin shape (68/16 and the like) as metal, so a label moved off its wire would become an island of metal the size of its pin, and a pin shape stretched over a gap would join two nets (design review DR15). It also makes a port only of a text that lies on a pin shape of its layer, which leaves out the kit's dfbbp_1 RESET_B, whose text lies on drawn li1 with no pin shape.

A text of the cell itself is a port label when it lies on the label purpose (5) or the pin purpose (16) of li1 or met1 to met5. Its rectangle is the cell's own pin shape (67/16 to 72/16) under the text's point, and without one it is the point itself. A well text is a port only on a pin shape, as in Magic's reading: 64/5 or 64/16 on an n-well pin (64/16), 64/59, 122/5 or 122/16 on a p-well pin (122/16). Texts on other layers and purposes (83/44 carries the kit's cell names) and texts of subcells are not ports, and two texts of one name on one pin shape are one label. A count over every cell of the kit's library GDS, made with klayout.db in a script outside the project, found that this rule gives a port to every PIN of the library LEF and to no text that the LEF does not name, except VGND, VPWR, VPB and VNB of the nine sky130_ef_sc_hd fill and decap cells, which have no MACRO there. Magic's reading missed three of those PINs (dfbbp_1 RESET_B, xor3_4 VGND and VPWR).

Port labels are judged as follows:
- A label on a Magic contact type lies on every routing layer that the contact section of the technology file gives it, so a label on via4 is judged on met4 and on met5, and one on viali on li1 and met1.
- A label without area (a point, or a line) is a finding of its own, because it says nothing of how far the PIN may reach along the wire, and Magic's `lef write -pinonly` writes a 0.01 um square PIN from such a label in a .mag. A GDS text with no pin shape under it is such a label. The PIN is still judged at the label's point: it must cover the point, lie on the net's metal and be as wide across the wire there as the drawn wire. A PIN rectangle that holds the point is not judged against the labels along the wire, and any other is.

A .mag that places subcells is loaded in Bola's own run folder, so that Magic cannot take a subcell of the same name from its working folder, and every cell of a list starts with the cells of the last one deleted. A subcell whose file Magic cannot read is an input error that names it, its parent and the file. A cell name or path that holds `[`, `]`, `,` or a control or non-ASCII character, which Magic refuses in a cell it loads, is an input error that names the character. A flat .mag and a GDS are read without Magic, so such names are judged there.

The connectivity pass works on these rules:
- Shapes of one layer join where they overlap or share an edge of positive length. Shapes that meet only at a corner stay apart.
- A cut joins every shape of its two layers that it overlaps with positive area. In a .mag, a contact type (viali for mcon, via1 to via4) is material of both its layers and joins them. Magic's local-interconnect contacts (polycont, ndiffc and the like) are li1 only.
- The material of a layer in a .mag is every type on its plane that the technology's connect section joins to it, so li1 is locali, corelocali and every contact that carries locali. Obstruction, fill and metal-resistor types (rmetal1, rm5 and the like) are left out, because Magic does not join across a resistor either.
- Diffusion, poly, wells and the substrate join nothing. An n-well or p-well label names the piece of its own well layer only.
- Each port label names the piece of its layer under its centre. Pieces that carry the same name form that net.

Before the pass, the rectangles of one layer that share a band (the same bottom and top) and overlap or touch are merged into one, and then those that share a column (the same left and right). The union of the layer and its connectivity stay the same. Magic writes a plane as horizontal strips, and every contact cuts the strips of li1 it sits in, so the kit's 437 cells come out with about a quarter of their li1 and met1 rectangles. A contact of a .mag is given to the pass with the place of its rectangles in both layers' lists, and each joins its own copy on the other layer.

The merged shapes go into square bins of 1 um and only shapes that share a bin are compared, so the pass grows with the number of shapes, not with its square. The pieces stay in the namespace bola::connect until the next cell, and a check asks for the rectangles of a net that reach a region. A net of at most 256 rectangles on a layer is read whole and filtered, and a larger one, such as a macro's supply net, is read through the bins, which keeps the work near a pin.

Shapes that are not judged are kept out of the pieces, and the pins check reports each with its layer and where it is first placed:
- in a layout, Magic's triangles (`tri` lines of a flattened .mag), a GDS polygon with a slanted edge, a GDS path with round or custom ends, and a GDS placement with magnification or with an angle that is no multiple of 90 degrees, each once with the count of its placements;
- in a PIN, a POLYGON with a slanted edge, a PATH with a slanted segment, a PATH of no WIDTH on a layer to which the technology LEF gives none, a PATH whose width has no half on the 0.1 nm grid, and a VIA that the technology LEF does not define.

The rest of the cell is judged. OBS shapes of every kind are read, and no check of release 1 judges them beyond the grid of their points. A metal resistor in a GDS is drawn metal, so the nets on its two sides join there.

Every cell of a list is judged as if alone. Before each cell, Magic's cells are deleted, its GDS input style is loaded again and its snap is set to internal units. The GDS shapes are kept in 0.1 nm, so a GDS of 0.5 nm database units is read exactly. Magic's file locking is disabled in Bola's session, so a .mag that the user has open in another Magic session is read, and that session's lock is left alone. A flat .mag is read without Magic at all, which also leaves any lock alone.

A port label whose centre lies outside every shape of the cell, the boundary included, names nothing that can be judged, and the cell is an input error.

## Checks

| check | what must hold |
|---|---|
| pins | Every labelled port has a PIN and every PIN a labelled port. Every PORT shape lies on drawn metal of its layer that belongs to a net labelled with the pin's name, and inside the pin's port labels on that layer. A shape on a cut layer lies on drawn cuts of that layer that meet the net's metal below them, and is not compared with labels. At each label, the PIN's width across the wire equals the drawn wire's. |
| boundary | SIZE equals the drawn boundary, and ORIGIN puts its lower-left corner at (0, 0). Every FOREIGN names the layout's cell and places it at (0, 0) in N. |
| class | CLASS BLOCK carries no SITE. CLASS CORE carries a SITE that the technology LEF defines. |
| grid | Every coordinate of SIZE, ORIGIN, PORT and OBS is a whole multiple of MANUFACTURINGGRID. |
| area | Every connected piece of a pin on a routing layer has at least that layer's AREA. Shapes that share an edge are one piece, and shapes that meet only at a corner are two. |

The width at a label is measured across the wire, which runs along the longer of the two runs of drawn metal through the label's centre. Only metal that runs the whole length of the label counts, so that a contact landing under part of the label does not widen the wire (design review B3). Of that metal, the wire is what reaches at least as far along it as the metal inside the label's own extent across does. A branch that leaves the wire under the label ends at the label's ends and is left out, so a label at a T-junction, which the kit's 0.17 um labels on li1 often meet, is measured on the wire it lies on (design review B7). The PIN's width is measured in the same way on its shapes. A PIN that covers only part of the label, and a label that reaches past the end of its wire, are findings of their own.

The checks judge the layout in its own coordinates as the LEF's, which is where stream-out places the structure for a FOREIGN of no point or of (0, 0) in N (LEF/DEF 5.8 Language Reference, Macro, FOREIGN). A FOREIGN that names another structure, and one with another point or orientation, are each a boundary finding. A MACRO without FOREIGN is not judged on it.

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
| pin_half_grid | pin A moved 0.0025 um in the LEF | `grid dp_and2 A/met2: RECT 2.0725 0.835 2.3525 1.205 has 2.0725 2.3525 off the 0.005 um grid` |
| pin_under_area | pin A cut to 0.28 x 0.24 um in the LEF | `area dp_and2 A/met2: pin piece of 0.0672 um² is under the met2 AREA of 0.0676 um²` |

## Speed

`make bench` times Bola against Magic's own load and `lef write` of the same input, and doc/speed.md keeps the figures with the commit they ran on. The bounds are 1.5 times Magic on one kit cell, 3 times on the whole kit as one list, and 3 times and 4 GB on each SRAM macro from GDS.

Nearly all of Bola's time on the kit is Tcl. The 437-cell list was run in tclsh with Magic's few commands stubbed and each step timed, on one core, alternating two commits: 11.16 s and 12.70 s on d0927d7, 4.89 s and 4.80 s on 792b105. In the second run on 792b105, reading each .mag took 0.96 s, the connectivity pass 0.85 s, the pins check 1.01 s, the library LEF 0.82 s and every other step under 0.25 s. The time fell where the work fell:
- the pass merges the strips of a layer before it compares them, and joins a .mag contact to its own copy instead of searching for the shapes under it;
- the pins check reads a net of at most 256 rectangles on the layer whole, once for each label, and cuts a PIN rectangle by the metal under it without a sweep. A larger net, such as a macro's supply net, is still read along the two lines through the label and through the bins, and the pieces of a layer are sorted once, so that a macro's thousands of labels stay cheap;
- labels and plain LEF lines are read by `scan` and as Tcl lists, and a RECT of lengths read before at once.

Measured times on this machine vary by a quarter and more from run to run, and by as much between two runs of the same command minutes apart, so the bench alternates the two tools and takes medians. The instruction counts of valgrind's callgrind on every eleventh cell of the list (40 cells) in the same tclsh run, which do not vary, fell from 4.39 billion on d0927d7 to 2.27 billion on 792b105; about 0.80 billion of either is the start, the technology files and the 397 skipped MACROs.

The bench of 792b105 ran every input but the last to its end, and doc/speed.md keeps the table it wrote. On the last, sram_1rw1r_32_256_8_sky130, Magic's own `gds read` of the macro took 12 s, and its `lef write -hide` had used more than 81 minutes of CPU time without ending, in a separate run of the bench's reference commands on the same day; the bench's own Magic run of that macro was stopped as well. Bola judged the macro in 97.7 s at 2.1 GB under GNU time, on one core, on 792b105, and in 114 s in `make kit` on ed0b756 (doc/kit_findings.md). However long Magic's run would take, Bola's time on this macro is under a fiftieth of it, well inside both bounds.

These figures are from 792b105. Since then a GDS is read without Magic (design review B12), which takes Magic's `gds read` out of Bola's time, and `make bench` has not been run again.

## Runs

- `make` runs Bola on every slice (from its .mag and from its GDS) and on every array (from its GDS) against the committed LEFs. It fails on any finding.
- `make kit` runs Bola on every cell of sky130_fd_sc_hd, each read in place from the kit's .mag and library LEF, and on the four macros of sky130_sram_macros from GDS (`make sram`), and writes doc/kit_findings.md. Findings there are reported, not required to be zero, and a cell that cannot be judged fails the run.
- `make kit-ci`, part of `make test`, runs the twenty kit cells of tests/cases/kit_cells.txt in the same way.

On the kit, most findings come from the kit's labelling, which differs from ours. Most kit cells mark a pin with 0.17 um square labels on li1, and their PINs cover the whole li1 of the net, so the pins check reports PIN area past the labels. Some cells carry li1 labels for a pin that the LEF gives on met1 only, The probe cells (probe_p_8, probec_p_8) label pins on vias and hold met5 pin pieces under the met5 AREA, and tapvgnd_1 and tapvgnd2_1 have a met1 piece of VPB under the met1 AREA.

## Rules added by the second reading of the plan

- The pins check compares each PORT shape with the pin's port-label rectangles on the same layer, not only with the net's metal. A LEF from plain `lef write`, whose pin A of dp_and2 holds the met2 pad with all the met1 and li1 below it, is reported, and so is a pad stretched along its own wire. The pins check has both as cases.
- The mustjoin check finds split nets from connectivity through routing metal and cuts only (li1, mcon, met1 to met5 and their vias). Diffusion, wells and the substrate join nothing. Magic's extraction puts every p-tap on the one substrate node, so dp_rows_vdd with its VSS strap left out passes LVS (run recorded in doc/design_review.rst, R2-2) and must still be reported here. The check has that array as a case.
- The wells check measures the distance from every diffusion to the nearest tap of its own well or substrate, tied to the right supply, against the 15 um of the kit's LU.2 and LU.3 rules. A merged n-well that still holds other taps does not make up for a missing one. The tap-removed fault removes a single tap from a row of several.
