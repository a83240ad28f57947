# Speed

`make bench` ran on commit 792b105, with 1 core to run on, each run on one core at a time. Bola and Magic's own load and `lef write` of the same input alternate. Each time is the median of its runs, and each memory figure the largest resident size of any of them. Magic writes a cell's LEF in its default mode and a macro's with `-hide`, after `gds read`. A run whose status is 1 had findings, which are reported in doc/kit_findings.md.

| input | runs | Bola | Magic | ratio | bound | Bola's status |
|---|---|---|---|---|---|---|
| mux2_1 | 5 | 0.76 s, 66 MiB | 0.58 s, 66 MiB | 1.31 | 1.5 (met) | 1 |
| 437 hd cells, one list | 3 | 6.30 s, 133 MiB | 2.69 s, 85 MiB | 2.34 | 3 (met) | 1 |
| sky130_sram_1kbyte_1rw1r_32x256_8 (GDS) | 1 | 46.52 s, 882 MiB | 92.64 s, 401 MiB | 0.50 | 3 (met) | 1 |
| sky130_sram_1kbyte_1rw1r_8x1024_8 (GDS) | 1 | 43.19 s, 868 MiB | 82.72 s, 394 MiB | 0.52 | 3 (met) | 1 |
| sky130_sram_2kbyte_1rw1r_32x512_8 (GDS) | 1 | 96.42 s, 1581 MiB | 231.56 s, 697 MiB | 0.42 | 3 (met) | 1 |

The bench had 1 more input to run when this file was written.
