# Bola and the dp slice library

```
make          # build every slice, array and LEF from source
make test     # both sign-off runs and the unit tests
```

Bola (Block Obstruction and LEF Audit) will read a cell's layout and its LEF abstract and report every place where the two disagree. It is proved on the dp library, pitch-matched domino datapath slices for SKY130 that Tcl generators build from Magic's sky130 device generators (gencell). This first stage holds the template, the drawing procedures, two slices (dp_tapend and dp_and2), the arrays built from them, and the sign-off loop. Bola's checks come next and stand in signoff/pending until then.

## Tools

The project needs these on the machine, with the sky130A PDK under `$PDK_ROOT`:

| tool | used for |
|---|---|
| Magic 8.3 | drawing and assembling the slices, GDS and LEF output |
| netgen, ngspice, KLayout | called by `signoff` |
| `signoff` | the project's sign-off |
| tclsh with tcltest, make, patch | the unit tests and the build |

.ci/run installs the Debian packages (tcl, make, patch, gawk) and stops with an error if a machine tool is missing.

`signoff` judges what the build made: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematics in cells/, extraction, the LEFs, originality against the kit's cells, logic against the Verilog models at tt and ss, the specification rows and the committed LEFs against the rebuilt ones. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints.

## Layout

| path | contents |
|---|---|
| slices/ | template numbers, drawing procedures, one generator for each slice, assembly of arrays, the Magic build script |
| cells/ | schematics, one subcircuit for each slice and array, written from the circuit |
| verilog/ | behavioural models |
| lef/ | committed LEFs, as `lef write -pinonly` writes them (`make lef` copies the rebuilt ones here) |
| benches/ | ngspice decks that signoff runs |
| signoff/ | slices.toml and blocks.toml, their locked limits files, pending |
| tests/ | unit tests (tcltest), test cases in tests/cases/ |
| doc/ | template and device plan, design review |

The build writes build/mag, build/gds and build/lef. A build that meets a device under the least width, an unknown cell name or a template number off the 0.005 um grid stops with an error that names it and writes no cell.

## Cells

| cell | contents | size (um) |
|---|---|---|
| dp_tapend | n-tap and p-tap, rails and CLK line carried through | 0.92 x 4.08 |
| dp_and2 | footed domino AND2 | 7.82 x 4.08 |
| dp_and2_tapped | dp_tapend, dp_and2, dp_tapend | 9.66 x 4.08 |
| dp_and2_x3 | dp_tapend, three dp_and2, dp_tapend | 25.30 x 4.08 |
| dp_rows_vdd | two dp_and2_x3 rows flipped about a shared VDD rail | 25.30 x 8.16 |
| dp_rows_vss | two dp_and2_x3 rows flipped about a shared VSS rail | 25.30 x 8.16 |

In the two-row arrays, met2 straps in the first dp_tapend column join every VDD rail and every VSS rail, and a met2 strap in the last column joins the CLK lines, so each is one net in metal.

The area of dp_and2 is 31.9 um², 4.25 times sky130_fd_sc_hd__a21o_1 and 5.1 times sky130_fd_sc_hd__and2_1. These figures come from `signoff run signoff/slices.toml` in `make test` on this commit (goals and2_area_vs_a21o_1 and and2_area_vs_and2_1). They are figures to reach, not bounds.

## Tests

`make test` builds every cell, runs `signoff run` on signoff/slices.toml and signoff/blocks.toml (each must end in SIGNOFF PASS or SIGNOFF OPEN), prints signoff/pending and runs the unit tests in tests/, whose last line is `N passed, N failed`. A unit test that is known to fail is named in tests/misses with its reason, and does not fail the run. CI runs .ci/run, which installs what it uses and calls `make test`, printing the minutes each stage took.
