# CI budget

CI must end within 60 minutes on a 2-core machine. Every stage prints its own minutes, and the table keeps the figures from the last run we recorded: `.ci/run` on a clean clone of 694a406, the commit that precedes this table (its build and tests are unchanged since), held to two cores with `taskset -c 0,1`, with no environment but PATH, PDK_ROOT, CI and an empty HOME. The blocks run includes the planted fault, which rebuilds a copy of the project.

| stage | minutes |
|---|---|
| install | 0.1 |
| build | 0.0 |
| assemble | 0.0 |
| signoff-slices | 0.2 |
| signoff-blocks | 0.8 |
| unit | 0.1 |
| whole run | 1.2 |

The stages grow with the cells that are not built yet. The release 3 Liberty runs (5 x 5 tables on the tapped one-bit cells at two corners, about 2,500 ngspice runs) are the largest item still to come.
