# Speed

`make bench` ran on commit d0927d7, on 8 cores, each run on one core at a time. Bola and Magic's own load and `lef write` of the same input alternate. Each time is the median of its runs, and each memory figure the largest resident size of any of them. Magic writes a cell's LEF in its default mode and a macro's with `-hide`, after `gds read`. A run whose status is 1 had findings, which are reported in doc/kit_findings.md.

| input | runs | Bola | Magic | ratio | bound | Bola's status |
|---|---|---|---|---|---|---|
| mux2_1 | 5 | 1.10 s, 66 MiB | 0.79 s, 66 MiB | 1.39 | 1.5 (met) | 1 |
| 437 hd cells, one list | 3 | 17.53 s, 146 MiB | 4.26 s, 85 MiB | 4.12 | 3 (not met) | 1 |
| sky130_sram_1kbyte_1rw1r_32x256_8 (GDS) | 1 | 102.51 s, 1000 MiB | 111.54 s, 401 MiB | 0.92 | 3 (met) | 1 |
| sky130_sram_1kbyte_1rw1r_8x1024_8 (GDS) | 1 | 94.28 s, 986 MiB | 113.60 s, 394 MiB | 0.83 | 3 (met) | 1 |
| sky130_sram_2kbyte_1rw1r_32x512_8 (GDS) | 1 | 270.13 s, 1792 MiB | 313.08 s, 697 MiB | 0.86 | 3 (met) | 1 |

The bench had 1 more input to run when this file was written.
