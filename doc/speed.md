# Speed

These figures come from `make bench` on 8ae80af, on 8 cores with each run on one core at a time, Bola and Magic's own load and `lef write` of the same input alternating. The bench prints every run as it goes and writes this file when all its inputs are done. Its runs on the two largest macros had not ended when this file was written, so the table holds the runs it had printed, with the medians worked out by bola/bench.tcl's own `bench::median`. Magic writes a cell's LEF in its default mode and a macro's with `-hide`, after `gds read`.

| input | runs | Bola (median) | Magic (median) | ratio | bound |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2_1 | 5 | 1.12 s | 0.78 s | 1.44 | 1.5 (met) |
| 437 hd cells, one list | 3 | 28.49 s | 4.52 s | 6.30 | 3 (not met) |
| sky130_sram_1kbyte_1rw1r_32x256_8 (GDS) | 1 | 134.82 s | 113.04 s | 1.19 | 3 (met) |
| sky130_sram_1kbyte_1rw1r_8x1024_8 (GDS) | 1 | 129.52 s | 113.67 s | 1.14 | 3 (met) |
| sky130_sram_2kbyte_1rw1r_32x512_8 (GDS) | 0 | not ended | | | 3 (not shown) |
| sram_1rw1r_32_256_8_sky130 (GDS) | 0 | not ended | | | 3 (not met) |

The bench's record of memory is written with the table at the end, so it is missing here. One run of Bola on sky130_sram_1kbyte_1rw1r_8x1024_8 under GNU time, on the working tree just before 8ae80af, took 2 min 0 s and 824 MB. Bola of 2f0b799 was recorded with exit 2 on that macro, at a `tri` line it could not read, and took 62.7 s on the 437-cell list in one run beside this bench.

The 437-cell list is the figure not met (signoff/pending, bola:speed:kit_list). Bola judged sky130_sram_2kbyte_1rw1r_32x512_8 in 257 s in `make kit` (doc/kit_findings.md), and the bench's Magic time for it is not in yet (bola:speed:sram_2kbyte). On mux2_1, Bola's own use of Magic (load, flatten and save) takes about 6 ms, where Magic's whole load and `lef write` average 10 ms a cell over the list, and the pins check takes about 19 ms, most of it in the rectangle operations of bola/rects.tcl. sram_1rw1r_32_256_8_sky130, whose LEF holds 445,000 OBS rects, is the other (bola:speed:sram_1rw1r_32_256_8).
