# Area

A one-bit slice is P x H. P = 7.82 um is the least width that keeps every bit's met2 pins on the block's met2 tracks, so the slice height H sets the area of every bit. We set each slice beside the static sky130_fd_sc_hd cell that does the same job. These are figures to reach, not bounds, because a domino slice also carries its precharge, keeper and output inverter.

| cell | size (um) | area (um²) |
|---|---|---|
| sky130_fd_sc_hd__a21o_1 | 2.76 x 2.72 | 7.5072 |
| sky130_fd_sc_hd__and2_1 | 2.30 x 2.72 | 6.256 |
| sky130_fd_sc_hd__or4_1 | 2.76 x 2.72 | 7.5072 |
| sky130_fd_sc_hd__mux2_1 | 4.14 x 2.72 | 11.2608 |
| sky130_fd_sc_hd__clkbuf_8 | 5.06 x 2.72 | 13.7632 |

The kit's sizes are the SIZE statements of its LEF.

## dp_and2

| frame H (um) | dp_and2 (um²) | times a21o_1 | times and2_1 | run |
|---|---|---|---|---|
| 4.08 | 31.91 | 4.25 | 5.10 | `signoff run signoff/slices.toml` on 36769bc |
| 2.72 | 21.27 | 2.83 | 3.40 | `signoff run signoff/slices.toml` in `make test` on the commit that adds this table |

The ratios are the goals and2_area_vs_a21o_1 and and2_area_vs_and2_1 of the slices configuration. Each takes the area of dp_and2_tapped, less its two dp_tapend slices, over the kit cell's area, so it is the area of the bit alone. At 2.72 um the run gave dp_and2_tapped 26.275 um² and dp_tapend 2.5024 um², and the goals read 2.8333 and 3.4.

## Release 1 slices

Every one-bit slice is 7.82 x 2.72 um, so dp_or4 and dp_mux2 cost the same area as dp_and2. The figures below come from `signoff run signoff/slices.toml` in `make test` on the commit that adds them. The run gave dp_or4_tapped and dp_mux2_tapped 26.275 um² each, dp_clkdrv_tapped 20.019 um² and dp_tapend 2.5024 um².

| slice | area alone (um²) | kit cell | times the kit cell | goal |
|---|---|---|---|---|
| dp_and2 | 21.27 | a21o_1 | 2.83 | and2_area_vs_a21o_1 = 2.8333 |
| dp_and2 | 21.27 | and2_1 | 3.40 | and2_area_vs_and2_1 = 3.4 |
| dp_or4 | 21.27 | or4_1 | 2.83 | or4_area_vs_or4_1 = 2.8333 |
| dp_mux2 | 21.27 | mux2_1 | 1.89 | mux2_area_vs_mux2_1 = 1.8889 |
| dp_clkdrv | 17.52 | clkbuf_8 | 1.27 | none |

The area alone is that of the tapped cell less its dp_tapend slices (two for a bit, one for the driver). dp_mux2 comes closest to its static equivalent, because mux2_1 holds twelve devices, among them an inverter of its own for the select and an output inverter, while the domino slice takes both select rails as inputs. dp_or4 and dp_and2 carry the same precharge, keeper and inverter around a smaller pull-down.

dp_clkdrv is set beside clkbuf_8, the kit's two-stage clock buffer of the same class. Its row driver has 5.20 um of nfet and 8.00 um of pfet against the 3.36 um and 8.00 um of clkbuf_8's output stage. One driver serves a whole row, so in a 32-bit row it adds 17.52 / 32 = 0.55 um² to each bit.

## Rows

In a row, a dp_tapend of 0.92 um closes every group of three bits, which adds 0.31 um of width to each bit. A bit in such a row then costs (3 x 7.82 + 0.92) x 2.72 / 3 = 22.1 um².

The fair comparison for a datapath is at block level, where static cells also pay for routing. It comes with the release 2 macro, set beside the same function built from sky130_fd_sc_hd cells by OpenROAD.
