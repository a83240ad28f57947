# Bola on sky130_fd_sc_hd

This file is written by `make kit` (bola/kit_report.tcl) and is committed with its generator.
It comes from one run of Bola over every cell of sky130_fd_sc_hd, each read in place from the kit's .mag file and its library LEF.

## Run

| | |
|---|---|
| run | `make kit` on 51f4538, 2026-12-20 |
| cells | 437 |
| time | 7 s in one Magic session |
| cells with a finding | 437 |
| cells not judged (input error) | 0 |

Last line of the report:

```
bola: 3082 findings in 437 cells; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)
```

## Findings by check

| check | findings |
|---|---|
| pins | 3076 |
| boundary | 0 |
| class | 0 |
| grid | 0 |
| area | 6 |

## Findings by kind, with one example each

| check | findings | example |
|---|---|---|
| pins | 2585 | `sky130_fd_sc_hd__a2111o_1 A1/li1: PIN reaches 0.4258 um² past the port labels of A1 on li1 at (2.985, 0.285)` |
| pins | 461 | `sky130_fd_sc_hd__a211oi_4 B1/li1: no PIN shape on li1 covers the label at (6.675, 1.47)` |
| pins | 10 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 VPB/nwell: PIN has 9.1126 um² off the drawn nwell of net VPB at (-0.19, 1.305)` |
| pins | 9 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 VGND/pwell: PIN has 7.48645 um² off the drawn pwell of net VGND at (3.005, 0.16)` |
| area | 6 | `sky130_fd_sc_hd__probe_p_8 X/met5: pin piece of 0.6342 um² is under the met5 AREA of 4 um² at (1.25, 1.95)` |
| pins | 4 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 LOWLVPWR/nwell: PIN has 2.9998 um² off the drawn nwell of net LOWLVPWR at (1.92, 1.305)` |
| pins | 3 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 VPWRIN/nwell: PIN has 2.9998 um² off the drawn nwell of net VPWRIN at (1.92, 1.305)` |
| pins | 2 | `sky130_fd_sc_hd__tap_1 VNB/pwell: PIN has 0.33755 um² off the drawn pwell of net VNB at (0.015, 0.19)` |
| pins | 1 | `sky130_fd_sc_hd__a31oi_2 A1/li1: PIN has 0.0561 um² off the drawn li1 of net A1 at (2.905, 0.995)` |
| pins | 1 | `sky130_fd_sc_hd__tapvpwrvgnd_1 VPWR/nwell: PIN has 1.3482 um² off the drawn nwell of net VPWR at (-0.19, 1.305)` |

## SRAM macros

Each macro of sky130_sram_macros is read from its GDS with its own LEF, in a Bola run of its own.

| macro | time | last line of the report |
|---|---|---|
| sky130_sram_1kbyte_1rw1r_32x256_8 | 37 s | `bola: 135 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)` |
| sky130_sram_1kbyte_1rw1r_8x1024_8 | 36 s | `bola: 64 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)` |
| sky130_sram_2kbyte_1rw1r_32x512_8 | 69 s | `bola: 137 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)` |
| sram_1rw1r_32_256_8_sky130 | 80 s | `bola: 16001 findings in 1 cell; run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)` |

Findings by kind over these macros:

| check | findings | example |
|---|---|---|
| pins | 5649 | `sky130_sram_1kbyte_1rw1r_32x256_8 din0[0]/met4: port label has no area, so the PIN's extent along the wire is not judged at (106.95, 0.53)` |
| pins | 5331 | `sram_1rw1r_32_256_8_sky130 din0[0]/m4: layer m4 is not defined in the technology LEF at (58.21, 0.33)` |
| pins | 5331 | `sram_1rw1r_32_256_8_sky130 din0[0]/met4: no PIN shape on met4 covers the label at (58.36, 0.48)` |
| pins | 8 | `sky130_sram_1kbyte_1rw1r_32x256_8 met1: sky130_fd_bd_sram__openram_dp_cell 68/20: polygon with a slanted edge at (2.4, 1.475), placed 8192 times, is not judged and joins no net at (142.955, 210.675)` |
| pins | 8 | `sky130_sram_1kbyte_1rw1r_32x256_8 met1: sky130_fd_bd_sram__openram_dp_cell_dummy 68/20: polygon with a slanted edge at (2.4, 1.475), placed 130 times, is not judged and joins no net at (138.155, 340.025)` |
| pins | 8 | `sky130_sram_1kbyte_1rw1r_32x256_8 met1: sky130_fd_bd_sram__openram_dp_cell_replica 68/20: polygon with a slanted edge at (2.4, 1.475), placed 258 times, is not judged and joins no net at (138.155, 210.675)` |
| pins | 2 | `sram_1rw1r_32_256_8_sky130 rbl_bl1: labelled port on met3 has no PIN in the LEF at (376.48, 401.71)` |

## Changes from the last run

The run before this one was `make kit` on ed0b756, with 3061 findings in the 437 cells and 6, 6, 6 and 10670 on the four SRAM macros. This run's Bola has the repairs of design review B7 to B14. On the 437 cells it gives 21 findings more, and every other kind of finding keeps its count:
- The 60 findings "port label on viaN, which is no LEF layer" in probe_p_8 and probec_p_8 are gone. Their labels on contacts are judged on the two metals each contact carries (design review B11), and 81 of those are covered by no PIN shape, mostly on li1, met1 and met2, where these PINs have no shape. The kind "no PIN shape covers the label" goes from 380 to 461.
- The width rule of design review B7 gives no width finding on the kit, as the earlier rule gave none.

The SRAM macros are read from GDS without Magic, and their port labels come from the macro's own texts (design review B12). Every pin of the four macros is a text on 70/5 or 71/5 with no pin shape under it, so every labelled port is a label without area, reported once each: 129, 58 and 131 on the three sky130_sram macros and 5331 on sram_1rw1r_32_256_8_sky130. Magic's reading had given each of these labels a rectangle that the GDS does not hold as a pin shape, and the PINs were judged against those. Now each PIN is judged at its text's point, on the net's metal and across the wire, and its extent along the wire is not judged. The other findings of the macros are the ones of the last run. The macros took 37, 36, 69 and 80 s, against 43, 42, 97 and 114 s, because Magic's `gds read` is no longer part of the run.

The run before ed0b756 was `make kit` on d0927d7. The Bola of ed0b756 merges the strips of each layer before the connectivity pass and reads small nets whole, which changes no verdict: the report on the 437 cells is byte for byte the one that d0927d7's Bola gives on the same list (compared with `cmp`), and the four SRAM macros give the same last lines and the same counts by kind as in d0927d7's run. Only the times differ.

The run before that was `make kit` on 0322705, which found 3031 findings in the 437 cells with nets read through Magic's `select net`. Bola of 2f0b799 gives the same 3031 on the same list, and its report was compared line by line with one of d0927d7's Bola. That Bola, like the later ones, reads every net in one connectivity pass over drawn shapes, in which diffusion, poly, wells and the substrate join nothing. Every finding of the earlier report is found again, and 30 are new:
- 18 on nwell and 11 on pwell, in tap_1, tap_2, tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1 and the six lpflow_lsbuf isowell cells. Their PINs on a well cover two or more well regions that only taps and metal join. Magic's `select net` followed the taps, and the pass does not, so the regions away from the label are off the drawn well of the pin's net (`tap_1 VPB/nwell: PIN has 1.3482 um² off the drawn nwell of net VPB`).
- 1 on li1 in a31oi_2, where the li1 of A1 is two pieces that only the poly gate joins (`A1/li1: PIN has 0.0561 um² off the drawn li1 of net A1`).

These are disagreements of the kit's LEF with the rule that a pin lies on the metal of its own net, and the rule is kept. A LEF pin on a well is a bias connection, and a router takes its PORTs as joined inside the cell, which the well and its taps do provide. A reader who disagrees with the rule for wells can read these 29 findings as a known difference in the kit's labelling, not as faults of the cells.

No kit cell has a shape that is not a rectangle, so no finding of that kind comes from the kit cells.

On the SRAM macros, two slanted met1 polygons in each of the three bitcells (dp_cell, its replica and its dummy) are kept out of the pieces and reported once each with the number of placements. Besides the labels without area, they are the only findings on the three sky130_sram macros. The fourth, sram_1rw1r_32_256_8_sky130, is an older OpenRAM macro whose LEF names its layers m1 to m4, which the kit's technology LEF does not define. Its 5331 pin shapes are reported as on an undefined layer, and its 5331 port labels on metal3 and metal4 as covered by no PIN shape on their layer. Two labelled ports, rbl_bl0 and rbl_bl1, have no PIN in its LEF. These are disagreements between that LEF and the kit, and the macro is judged with them.
