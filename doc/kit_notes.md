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
