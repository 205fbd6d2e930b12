# Timing of CI and of the sign-off

Commit 69d70f2, 2026-12-21, this machine (8 cores, 24 GiB). Each run is `.ci/run` on a clean
clone with an empty HOME (`env -i PATH=… HOME= PDK_ROOT=$PDK_ROOT bash .ci/run`), one after
another, with no other job on the machine. What the runs judge at this commit: drc, lvs and pex of
18 cells (the 16 primitive test cells, `bridge` and `bridge_rdac`), the benches `bridge`,
`bridge_rdac` and `rdac` at ten corners with 40 mismatch samples of `rdac`, and three faults. The
benches of the specification's binding rows are not built yet, so the spec stage is small.

## Runs

| run | python3 that makes the venv | make -j | wall time | verdict |
|---|---|---|---|---|
| usual PATH, 8 cores | 3.11.7 | 8 | 406 s | green (SIGNOFF OPEN) |
| the system's PATH alone, 8 cores | 3.13.5 | 8 | 419 s | green (SIGNOFF OPEN) |
| usual PATH, 2 cores (`taskset -c 0,1`, nproc gives 2) | 3.11.7 | 2 | 523 s | green (SIGNOFF OPEN) |

Both interpreters got the pinned packages (numpy 2.4.6, scipy 1.17.1). `make test` ran 1037 cases
and one listed miss in each run.

## Stages

From the stamps that `.ci/run` prints, and each sign-off check's time from its `report.json`
(seconds):

| stage | 8 cores | 8 cores, system's PATH | 2 cores |
|---|---|---|---|
| set-up, netlists, layouts and the ring rule | 54 | 48 | 64 |
| `make test` | 286 | 303 | 292 |
| sign-off | 66 | 68 | 167 |
| of which drc | 21 | 23 | 25 |
| of which lvs | 4 | 5 | 24 |
| of which pex | 4 | 5 | 24 |
| of which spec | 28 | 30 | 97 |
| of which faults (3, side by side) | 37 | 36 | 69 |

pytest runs in one process, so it takes the same time on 2 cores as on 8, and it is now the
longest stage. The sign-off's spec stage grows most on 2 cores, because its 40 mismatch samples
of `rdac` and the 30 corner runs share two workers.

## Against the 60-minute limit

On 2 cores the whole run takes 8.7 min of the 60. The benches of the binding rows (`loop`,
`noise`, `chop`, `supply`, `idd`, `toggle`) and the two faults that re-run benches
(`input_pair_quarter_w`, `chopper_clock_tied_off`) are not built yet. Their time is unmeasured
until the issues that add them time a whole run again on 8 and on 2 cores.

## Earlier runs

| commit | date | cells | CI, 8 cores | CI, 2 cores |
|---|---|---|---|---|
| 94fe7ef | 2026-12-20 | 3 | 113 s | 121 s |
| ddfddf9 | 2026-12-20 | 3, and the `bridge` bench | 141 s | not measured |
| 94e17a9 | 2026-12-21 | 13, and the RDAC benches | 243 s | not measured |
