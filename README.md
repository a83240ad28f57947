# Bola and the dp slice library

```
make          # build every slice, array and LEF from source, and run Bola on them
make test     # Bola on twenty kit cells, both sign-off runs and the unit tests
```

Bola (Block Obstruction and LEF Audit) reads a cell's layout and its LEF abstract and reports every place where the two disagree. It is Tcl run in Magic 8.3 batch mode (bin/bola, bola/), and doc/bola.md describes it. Release 1 has the pins, boundary, class, grid and area checks. It reads every net of a cell in one connectivity pass over the drawn shapes, so it judges blocks as well as cells. It is proved on the dp library, pitch-matched domino datapath slices for SKY130 that Tcl generators build from Magic's sky130 device generators (gencell), on sky130_fd_sc_hd and on the SRAM macros of sky130_sram_macros (`make kit`, doc/kit_findings.md). This stage holds the five slices of release 1 (dp_tapend, dp_and2, dp_or4, dp_mux2 and the clock driver dp_clkdrv), the arrays built from them, Bola's first five checks and the sign-off loop. What is not built yet stands in signoff/pending.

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
| GNU time (`/usr/bin/time`) | `make bench` only |

.ci/run installs the Debian packages (tcl, tcllib, make, patch, gawk) and stops with an error if a machine tool is missing or if that Python cannot import `klayout.db`.

`signoff` judges what the build made: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematics in cells/, extraction, the LEFs, originality against the kit's cells, logic against the Verilog models at tt and ss, the specification rows and the committed LEFs against the rebuilt ones. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints.

## Layout

| path | contents |
|---|---|
| bin/bola, bola/ | Bola: the LEF reader, the layout reader in Magic, a reader of drawn GDS shapes, the connectivity pass, rectangle sets, the checks, the report, the writer of doc/kit_findings.md and the benchmark |
| slices/ | template numbers, drawing procedures, one generator for each slice, the Magic build script, the assembly of arrays (assemble.py), their LEF script and the writer of their views (views.py) |
| cells/ | schematics, one subcircuit for each slice and array. A slice's is written from the circuit, an array's by slices/views.py from its rows |
| verilog/ | behavioural models, the arrays' written by slices/views.py |
| lef/ | committed LEFs, as `lef write -pinonly` writes them (`make lef` copies the rebuilt ones here) |
| benches/ | ngspice decks that signoff runs |
| signoff/ | slices.toml and blocks.toml, their locked limits files, the arrays' entries (arrays.toml, written by slices/views.py), pending |
| tests/ | unit tests (tcltest and Python's unittest), test cases in tests/cases/ |
| doc/ | Bola, its findings on the kit and the SRAM macros, its speed beside Magic's, template and device plans, design review, area beside the kit's cells, CI budget |

## Build

`make` builds in three steps:

1. Magic runs slices/build.tcl, which draws every slice as one flat cell and writes build/mag, build/gds, build/lef (`lef write -pinonly`) and build/ports. A port file holds one line for each port in index order: name, layer, rectangle in um as drawn, direction and use (`A met2 2.07 0.835 2.35 1.205 input signal`).
2. slices/assemble.py builds every array from the slices' own GDS. The slices are placed as instances in the array's top cell, rows upward from y = 0 and every flipped row mirrored about x, and the top cell holds only the straps, the labels and pins, and the boundary (235/4). It writes the array's GDS and port file.
3. Magic runs slices/array_lef.tcl, which reads each array's GDS, finds the label of every line of its port file, sets the port's index, direction and use again (they are lost in GDS) and writes the array's LEF. Magic makes pwell under the slices' n-diffusion and p-taps when it reads GDS, so an array's LEF carries pwell OBS that a slice's LEF drawn in Magic does not.

The arrays are assembled outside Magic because a block's GDS is merged from its cells' own GDS, with nothing computed in the parent. Magic's GDS writer fills implant gaps between interacting instances in the parent cell, so an array assembled in Magic would hide an abutment defect that a block shows.

A build that meets a device under the least width, an unknown cell name, a template number off the 0.005 um grid, a height that is no whole multiple of 0.68 um, a CLK line or pin row off its met1 or met3 track, a slice width that is no whole number of met2 tracks, a tap_bits that puts diffusion farther than 14 um from a tap, or a driver chain that comes closer than 0.315 um to a side edge stops with an error that names the number and writes no cell. The assembly stops in the same way, and writes no array, on an unknown array or slice, a row orientation other than N or FS or two neighbouring rows alike, more one-bit slices between two dp_tapend than the template's tap_bits (6), a block of rows whose rows differ in length or do not begin and end with dp_tapend, a slice whose GDS, port file or boundary is missing, or a template number it cannot read.

The arrays' schematics, Verilog models and sign-off entries (the one-hot select pairs of dp_mux2 bits, and the input sequence of dp_pairs) follow from their rows. `make views` writes them with slices/views.py, and a unit test fails when the committed ones differ. In an array of several bits a port is named by its slice port and bit number (A0, Y2), with an underscore where the slice port ends in a digit (D0_1 for D0 of bit 1).

## Cells

| cell | contents | size (um) |
|---|---|---|
| dp_tapend | n-tap and p-tap, rails and CLK line carried through | 1.02 x 2.72 |
| dp_and2 | footed domino AND2, Y = A & B | 4.08 x 2.72 |
| dp_or4 | footed domino OR4, Y = A \| B \| C \| D | 4.08 x 2.72 |
| dp_mux2 | footed domino MUX2, Y = S & D1 \| SN & D0 with S and SN one-hot | 4.08 x 2.72 |
| dp_clkdrv | precharge clock driver, CK buffered onto the row's CLK line | 6.46 x 2.72 |
| dp_and2_tapped, dp_or4_tapped, dp_mux2_tapped | dp_tapend, the slice, dp_tapend | 6.12 x 2.72 |
| dp_clkdrv_tapped | dp_clkdrv, dp_tapend | 7.48 x 2.72 |
| dp_and2_x3, dp_or4_x3, dp_mux2_x3 | dp_tapend, three bits of the slice, dp_tapend | 14.28 x 2.72 |
| dp_pairs | eleven bits in two groups, each closed by dp_tapend, the first a full tap group of six bits, in which every ordered pair of dp_and2, dp_or4 and dp_mux2 stands side by side | 47.94 x 2.72 |
| dp_rows_vdd | two rows of dp_tapend, dp_and2, dp_or4, dp_mux2, dp_tapend flipped about a shared VDD rail | 14.28 x 5.44 |
| dp_rows_vss | the same two rows flipped about a shared VSS rail | 14.28 x 5.44 |

In the two-row arrays, met2 straps on tracks 0 and 2 of the first dp_tapend column join every VDD rail and every VSS rail, and a met2 strap in the last column joins the CLK lines, so each is one net in metal.

Every slice is drawn in a frame 2.72 um high, and every one-bit slice is one bit pitch of 4.08 um wide, on the datapath's own met2 tracks 0.34 um apart (doc/template.md). nsdm, psdm and hvtp stay 0.19 um inside every edge, so that any two slices abut side by side or mirrored about a shared rail. A one-bit slice is 11.1 um², down from 21.3 um² at the pitch of 7.82 um and 31.9 um² in the first frame. That is 1.48 times sky130_fd_sc_hd__a21o_1 and 1.77 times and2_1 for dp_and2, 1.48 times or4_1 for dp_or4 and 0.99 times mux2_1 for dp_mux2. These figures come from `signoff run signoff/slices.toml` in `make test` on this commit (its area goals), and doc/area.md sets them side by side. They are figures to reach, not bounds.

## Bola runs

`make` ends by running Bola on every slice, read from its .mag and from its GDS, and on every array, read from its GDS, each against its committed LEF. Any finding fails it. `make kit` runs Bola on all 437 cells of sky130_fd_sc_hd in one Magic session and on the four macros of sky130_sram_macros from GDS (`make sram`, side by side), and rewrites doc/kit_findings.md with the time of each run. The kit's findings are reported, not required to be zero, and only a cell that Bola cannot read fails the run. `make kit-ci` runs the twenty cells of tests/cases/kit_cells.txt in the same way. `make bench` times Bola against Magic's own load and `lef write` of the same inputs and writes doc/speed.md. It is not part of the tests. Up to its last input it takes about fifteen minutes; on that input, sram_1rw1r_32_256_8_sky130, Magic's own `lef write -hide` has not been seen to end (doc/bola.md, Speed), so the bench is stopped there and doc/speed.md keeps the table written before it.

## Tests

`make test` builds every cell, runs Bola on our cells and on the twenty kit cells, runs `signoff run` on signoff/slices.toml and signoff/blocks.toml (each must end in SIGNOFF PASS or SIGNOFF OPEN), prints signoff/pending and runs the unit tests in tests/, whose last line is `N passed, N failed`. tests/run.tcl runs the tcltest files and then, through tests/run.py, the Python tests (tests/test_*.py), and counts both. A unit test that is known to fail is named in tests/misses with its reason (a Python test by its unittest id, such as `test_assemble.Geometry.test_transform_flipped`), and does not fail the run. A Python run that cannot start or whose result cannot be read counts as a failure. CI runs .ci/run, which installs what it uses and calls `make test`, printing the minutes each stage took.
