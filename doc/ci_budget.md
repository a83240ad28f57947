# CI budget

CI must end within 60 minutes on a 2-core machine. Every stage prints its own minutes, and the table keeps the figures from the last run we recorded: `.ci/run` on a clean clone of 1df90b2, the commit that precedes this table (its build and tests are unchanged since), held to two cores with `taskset -c 0,1`, with no environment but PATH, PDK_ROOT, CI and an empty HOME. The slices run includes Bola's four planted faults, one of which rebuilds a copy of the project, and the blocks run includes the planted implant gap, which rebuilds another.

| stage | minutes |
|---|---|
| install | 0.1 |
| build | 0.0 |
| assemble | 0.0 |
| bola | 0.2 |
| kit-ci | 0.1 |
| signoff-slices | 0.5 |
| signoff-blocks | 1.7 |
| unit | 0.8 |
| whole run | 3.4 (sum of the stages) |

The unit stage grew from 0.1 to 0.6 min with Bola's tests, most of which start Magic once. The blocks run grew from 0.8 to 1.7 min with the release 1 arrays, most of it the logic check of dp_pairs and of the rows, which hold all three one-bit slices. The whole kit, which CI does not run, is timed in doc/kit_findings.md.

The stages grow with the cells that are not built yet. The release 3 Liberty runs (5 x 5 tables on the tapped one-bit cells at two corners, about 2,500 ngspice runs) are the largest item still to come.
