# CI budget

CI must end within 60 minutes on a 2-core machine. Every stage prints its own minutes, and the table keeps the figures from the last run we recorded: `.ci/run` on a clean clone of 9c0091b (exit 0, `480 passed, 1 failed`, the one failure being the listed miss repairs-gds-pwell), held to two cores with `taskset -c 0,1`, with no environment but PATH, PDK_ROOT, CI, PYTHON_EXE and an empty HOME. The slices run includes Bola's four planted faults, one of which rebuilds a copy of the project, and the blocks run includes the planted implant gap, which rebuilds another.

| stage | minutes |
|---|---|
| install | 0.1 |
| build | 0.0 |
| assemble | 0.0 |
| bola | 0.0 |
| kit-ci | 0.0 |
| signoff-slices | 0.5 |
| signoff-blocks | 1.6 |
| unit | 1.8 |
| whole run | 4.1 (4 min 5 s by `time`) |

Most of the unit stage is Bola's tests, each of which starts Magic once, and most of the blocks run is the logic check of dp_pairs and of the two-row arrays. Times on this machine vary by a quarter and more from run to run. The whole kit and the SRAM macros, which CI does not run, are timed in doc/kit_findings.md and doc/speed.md. The unit stage holds one case that runs Bola out of a 400 MB address space on 2.25 million placed rects, which takes a few seconds.

The stages grow with the cells that are not built yet. The release 3 Liberty runs (5 x 5 tables on the tapped one-bit cells at two corners, about 2,500 ngspice runs) are the largest item still to come.
