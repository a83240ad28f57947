# Area

A one-bit slice is P x H, one bit pitch wide and one row tall, so both numbers move the area of every bit. We set each slice beside the static sky130_fd_sc_hd cell that does the same job. These are figures to reach, not bounds, because a domino slice also carries its precharge, keeper and output inverter.

| cell | size (um) | area (um²) |
|---|---|---|
| sky130_fd_sc_hd__a21o_1 | 2.76 x 2.72 | 7.5072 |
| sky130_fd_sc_hd__and2_1 | 2.30 x 2.72 | 6.256 |
| sky130_fd_sc_hd__or4_1 | 2.76 x 2.72 | 7.5072 |
| sky130_fd_sc_hd__mux2_1 | 4.14 x 2.72 | 11.2608 |
| sky130_fd_sc_hd__clkbuf_8 | 5.06 x 2.72 | 13.7632 |

The kit's sizes are the SIZE statements of its LEF.

## Three frames

The slices have been drawn in three frames. The first was 4.08 um tall, and only dp_and2 was drawn in it. The second cut the height to 2.72 um and kept the pitch of 7.82 um, which put every bit's pins on the technology LEF's met2 tracks. The third keeps the height and cuts the pitch to 4.08 um on the datapath's own met2 tracks (doc/template.md).

| frame H x P (um) | one-bit slice (um²) | dp_and2 / a21o_1 | dp_and2 / and2_1 | dp_or4 / or4_1 | dp_mux2 / mux2_1 | run |
|---|---|---|---|---|---|---|
| 4.08 x 7.82 | 31.91 | 4.25 | 5.10 | not drawn | not drawn | `signoff run signoff/slices.toml` on 36769bc |
| 2.72 x 7.82 | 21.27 | 2.83 | 3.40 | 2.83 | 1.89 | `signoff run signoff/slices.toml` on a9cff44 |
| 2.72 x 4.08 | 11.10 | 1.48 | 1.77 | 1.48 | 0.99 | `signoff run signoff/slices.toml` in `make test` on the commit that adds this table |

The ratios are the goals and2_area_vs_a21o_1, and2_area_vs_and2_1, or4_area_vs_or4_1 and mux2_area_vs_mux2_1 of the slices configuration. Each takes the area of the tapped cell, less its two dp_tapend slices, over the kit cell's area, so it is the area of the bit alone. In the third frame the run gave dp_and2_tapped, dp_or4_tapped and dp_mux2_tapped 16.646 um² each and dp_tapend 2.7744 um², and the goals read 1.4783, 1.7739, 1.4783 and 0.98551.

Every one-bit slice has the same footprint, so dp_or4 and dp_mux2 cost the same area as dp_and2. dp_mux2 now matches its static equivalent, because mux2_1 holds twelve devices, among them an inverter of its own for the select and an output inverter, while the domino slice takes both select rails as inputs. dp_or4 and dp_and2 carry the same precharge, keeper and inverter around a smaller pull-down, and the pitch of the widest slice.

## The clock driver

| slice | area alone (um²) | kit cell | times the kit cell |
|---|---|---|---|
| dp_clkdrv | 17.57 | clkbuf_8 | 1.28 |

dp_clkdrv is set beside clkbuf_8, the kit's two-stage clock buffer of the same class. Its row driver has 5.20 um of nfet and 8.00 um of pfet against the 3.36 um and 8.00 um of clkbuf_8's output stage. The same run gave dp_clkdrv_tapped 20.346 um², less one dp_tapend. One driver serves a whole row, so in a 32-bit row it adds 17.57 / 32 = 0.55 um² to each bit.

## Rows

In a row, a dp_tapend of 1.02 um closes every group of six bits, which adds 0.17 um of width to each bit. A bit in such a row then costs (6 x 4.08 + 1.02) x 2.72 / 6 = 11.56 um².

The fair comparison for a datapath is at block level, where static cells also pay for routing. It comes with the release 2 macro, set beside the same function built from sky130_fd_sc_hd cells by OpenROAD.
