# Bola on sky130_fd_sc_hd

This file is written by `make kit` (bola/kit_report.tcl) and is committed with its generator.
It comes from one run of Bola over every cell of sky130_fd_sc_hd, each read in place from the kit's .mag file and its library LEF.

## Run

| | |
|---|---|
| run | `make kit` on 0322705, 2026-12-19 |
| cells | 437 |
| time | 71 s in one Magic session |
| cells with a finding | 437 |
| cells not judged (input error) | 0 |

Last line of the report:

```
bola: 3031 findings in 437 cells; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)
```

## Findings by check

| check | findings |
|---|---|
| pins | 3025 |
| boundary | 0 |
| class | 0 |
| grid | 0 |
| area | 6 |

## Findings by kind, with one example each

| check | findings | example |
|---|---|---|
| pins | 2585 | `sky130_fd_sc_hd__a2111o_1 A1/li1: PIN reaches 0.4258 um² past the port labels of A1 on li1 at (2.985, 0.285)` |
| pins | 380 | `sky130_fd_sc_hd__a211oi_4 B1/li1: no PIN shape on li1 covers the label at (6.675, 1.47)` |
| pins | 60 | `sky130_fd_sc_hd__probe_p_8 X: port label on via4, which is no LEF layer at (3.56, 1.27)` |
| area | 6 | `sky130_fd_sc_hd__probe_p_8 X/met5: pin piece of 0.6342 um² is under the met5 AREA of 4 um² at (1.25, 1.95)` |
