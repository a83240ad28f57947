# CI budget

CI must end within 60 minutes on a 2-core machine. Every stage prints its own minutes, and the table keeps the figures from the last run we recorded: `.ci/run` on a clean clone of 4655f00 (exit 0, `462 passed, 1 failed`, the one failure being the listed miss repairs-gds-pwell), held to two cores with `taskset -c 0,1`, with no environment but PATH, PDK_ROOT, CI, PYTHON_EXE and an empty HOME. The slices run includes Bola's four planted faults, one of which rebuilds a copy of the project, and the blocks run includes the planted implant gap, which rebuilds another.

| stage | minutes |
|---|---|
| install | 0.1 |
| build | 0.0 |
| assemble | 0.0 |
| bola | 0.0 |
| kit-ci | 0.0 |
| signoff-slices | 0.3 |
| signoff-blocks | 1.1 |
| unit | 1.3 |
| whole run | 2.9 (2 min 53 s by `time`) |

The unit stage grew from 0.1 to 0.6 min with Bola's tests, most of which start Magic once, and to 1.3 min with the repair cases of tests/repairs.test, each a run of bin/bola. The blocks run grew from 0.8 to 1.7 min with the release 1 arrays, most of it the logic check of dp_pairs and of the rows, which hold all three one-bit slices. It took 1.0 min in the run of 7c9313e and 1.1 min in that of 4655f00 with the same cells, because times on this machine vary by a quarter and more from run to run. The whole kit and the SRAM macros, which CI does not run, are timed in doc/kit_findings.md and doc/speed.md. The unit stage holds one case that runs Bola out of a 400 MB address space on 2.25 million placed rects, which takes a few seconds.

The stages grow with the cells that are not built yet. The release 3 Liberty runs (5 x 5 tables on the tapped one-bit cells at two corners, about 2,500 ngspice runs) are the largest item still to come.
