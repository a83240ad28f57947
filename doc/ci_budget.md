# CI budget

CI must end within 60 minutes on a 2-core machine. Every stage prints its own minutes, and the table keeps the figures from the last run we recorded: `.ci/run` on a clean clone of the commit that precedes this table (its build and tests are unchanged since), held to two cores with `taskset -c 0,1`, with an empty environment apart from PATH and PDK_ROOT.

| stage | minutes |
|---|---|
| install | 0.0 |
| build | 0.0 |
| signoff-slices | 0.1 |
| signoff-blocks | 0.3 |
| unit | 0.0 |
| whole run | 0.4 |

The stages grow with the cells that are not built yet. The release 3 Liberty runs (5 x 5 tables on the tapped one-bit cells at two corners, about 2,500 ngspice runs) are the largest item still to come.
