# Bola and the dp slice library

```
make          # build every slice, array and LEF from source, and run Bola on them
make test     # Bola on twenty kit cells, both sign-off runs and the unit tests
```

Bola (Block Obstruction and LEF Audit) reads a cell's layout and its LEF abstract and reports every place where the two disagree. It is Tcl run in Magic 8.3 batch mode (bin/bola, bola/), and doc/bola.md describes it. Release 1 has the pins, boundary, class, grid and area checks. It is proved on the dp library, pitch-matched domino datapath slices for SKY130 that Tcl generators build from Magic's sky130 device generators (gencell), and on sky130_fd_sc_hd (`make kit`, doc/kit_findings.md). This stage holds two slices (dp_tapend and dp_and2), the arrays built from them, Bola's first five checks and the sign-off loop. What is not built yet stands in signoff/pending.

```
bin/bola build/gds/dp_and2.gds lef/dp_and2.lef
bola: 0 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)
```

## Tools

The project needs these on the machine, with the sky130A PDK under `$PDK_ROOT`:

| tool | used for |
|---|---|
| Magic 8.3 | drawing the slices, GDS and LEF output |
| Python 3 with KLayout's `klayout.db` | assembling the arrays (`PYTHON`, else `$PYTHON_EXE`, else python3) |
| netgen, ngspice, KLayout | called by `signoff` |
| `signoff` | the project's sign-off |
| tclsh with tcltest and tcllib, make, patch | Bola's wrapper and `--json`, the unit tests and the build |

.ci/run installs the Debian packages (tcl, tcllib, make, patch, gawk) and stops with an error if a machine tool is missing or if that Python cannot import `klayout.db`.

`signoff` judges what the build made: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematics in cells/, extraction, the LEFs, originality against the kit's cells, logic against the Verilog models at tt and ss, the specification rows and the committed LEFs against the rebuilt ones. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints.

## Layout

| path | contents |
|---|---|
| bin/bola, bola/ | Bola: the LEF reader, the layout reader in Magic, a reader of drawn GDS shapes, rectangle sets, the checks, the report, and the writer of doc/kit_findings.md |
| slices/ | template numbers, drawing procedures, one generator for each slice, the Magic build script, the assembly of arrays (assemble.py) and their LEF script |
| cells/ | schematics, one subcircuit for each slice and array, written from the circuit |
| verilog/ | behavioural models |
| lef/ | committed LEFs, as `lef write -pinonly` writes them (`make lef` copies the rebuilt ones here) |
| benches/ | ngspice decks that signoff runs |
| signoff/ | slices.toml and blocks.toml, their locked limits files, pending |
| tests/ | unit tests (tcltest and Python's unittest), test cases in tests/cases/ |
| doc/ | Bola, its findings on the kit, template and device plans, design review, area beside the kit's cells, CI budget |

## Build

`make` builds in three steps:

1. Magic runs slices/build.tcl, which draws every one-bit slice as one flat cell and writes build/mag, build/gds, build/lef (`lef write -pinonly`) and build/ports. A port file holds one line for each port in index order: name, layer, rectangle in um as drawn, direction and use (`A met2 3.31 0.835 3.59 1.205 input signal`).
2. slices/assemble.py builds every array from the slices' own GDS. The slices are placed as instances in the array's top cell, rows upward from y = 0 and every flipped row mirrored about x, and the top cell holds only the straps, the labels and pins, and the boundary (235/4). It writes the array's GDS and port file.
3. Magic runs slices/array_lef.tcl, which reads each array's GDS, finds the label of every line of its port file, sets the port's index, direction and use again (they are lost in GDS) and writes the array's LEF. Magic makes pwell under the slices' n-diffusion and p-taps when it reads GDS, so an array's LEF carries pwell OBS that a slice's LEF drawn in Magic does not.

The arrays are assembled outside Magic because a block's GDS is merged from its cells' own GDS, with nothing computed in the parent. Magic's GDS writer fills implant gaps between interacting instances in the parent cell, so an array assembled in Magic would hide an abutment defect that a block shows.

A build that meets a device under the least width, an unknown cell name, a template number off the 0.005 um grid, a height that is no whole multiple of 0.68 um, or a CLK line or pin row off its met1 or met3 track stops with an error that names the number and writes no cell. The assembly stops in the same way, and writes no array, on an unknown array or slice, a slice whose GDS, port file or boundary is missing, or a template number it cannot read.

## Cells

| cell | contents | size (um) |
|---|---|---|
| dp_tapend | n-tap and p-tap, rails and CLK line carried through | 0.92 x 2.72 |
| dp_and2 | footed domino AND2 | 7.82 x 2.72 |
| dp_and2_tapped | dp_tapend, dp_and2, dp_tapend | 9.66 x 2.72 |
| dp_and2_x3 | dp_tapend, three dp_and2, dp_tapend | 25.30 x 2.72 |
| dp_rows_vdd | two dp_and2_x3 rows flipped about a shared VDD rail | 25.30 x 5.44 |
| dp_rows_vss | two dp_and2_x3 rows flipped about a shared VSS rail | 25.30 x 5.44 |

In the two-row arrays, met2 straps in the first dp_tapend column join every VDD rail and every VSS rail, and a met2 strap in the last column joins the CLK lines, so each is one net in metal.

Every slice is drawn in a frame 2.72 um high (doc/template.md), in which nsdm, psdm and hvtp stay 0.19 um inside every edge, so that any two slices abut side by side or mirrored about a shared rail. The area of dp_and2 is 21.3 um², 2.83 times sky130_fd_sc_hd__a21o_1 and 3.4 times sky130_fd_sc_hd__and2_1, down from 31.9 um² in the first frame of 4.08 um. These figures come from `signoff run signoff/slices.toml` in `make test` on this commit (goals and2_area_vs_a21o_1 and and2_area_vs_and2_1), and doc/area.md sets them side by side. They are figures to reach, not bounds.

## Bola runs

`make` ends by running Bola on every slice, read from its .mag and from its GDS, and on every array, read from its GDS, each against its committed LEF. Any finding fails it. `make kit` runs Bola on all 437 cells of sky130_fd_sc_hd in one Magic session (the time of the last run is in that file) and rewrites doc/kit_findings.md. The kit's findings are reported, not required to be zero, and only a cell that Bola cannot read fails the run. `make kit-ci` runs the twenty cells of tests/cases/kit_cells.txt in the same way.

## Tests

`make test` builds every cell, runs Bola on our cells and on the twenty kit cells, runs `signoff run` on signoff/slices.toml and signoff/blocks.toml (each must end in SIGNOFF PASS or SIGNOFF OPEN), prints signoff/pending and runs the unit tests in tests/, whose last line is `N passed, N failed`. tests/run.tcl runs the tcltest files and then, through tests/run.py, the Python tests (tests/test_*.py), and counts both. A unit test that is known to fail is named in tests/misses with its reason (a Python test by its unittest id, such as `test_assemble.Geometry.test_transform_flipped`), and does not fail the run. A Python run that cannot start or whose result cannot be read counts as a failure. CI runs .ci/run, which installs what it uses and calls `make test`, printing the minutes each stage took.
