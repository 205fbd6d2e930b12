# Timing of the sign-off and of CI (design review DR8)

Commit 94fe7ef, 2026-12-20, this machine (8 cores, 24 GiB); no other job ran during these runs.
What the runs judge at this commit: drc, lvs and pex of three cells (`prim_res_array_2x4`,
`prim_res_array_2x8`, `bridge`), lock, and the two faults `bridge_unit_shorted` and
`poly_spacing_cut`; the spec check has no bench yet (every row is on `signoff/pending`).

## Runs

| run | command | wall time | verdict |
|---|---|---|---|
| sign-off, 2 cores | `signoff run signoff/frontend.toml -j 2 --out build/signoff-j2` | 29.4 s | SIGNOFF OPEN |
| sign-off, all 8 cores | `signoff run signoff/frontend.toml -j 8 --out build/signoff-j8` | 28.1 s | SIGNOFF OPEN |
| CI, clean clone, empty HOME, 8 cores | `env -i PATH=… HOME= PDK_ROOT=$PDK_ROOT bash .ci/run` | 112.9 s | green (SIGNOFF OPEN) |
| CI, clean clone, empty HOME, 2 cores | the same under `taskset -c 0,1` (nproc gives 2, make -j 2) | 120.7 s | green (SIGNOFF OPEN) |

Check times from each sign-off run's `report.json` (seconds):

| check | -j 2 | -j 8 |
|---|---|---|
| drc | 10.3 | 9.9 |
| lvs | 5.6 | 1.5 |
| pex | 5.5 | 1.5 |
| faults (2, side by side) | 17.6 | 16.6 |

CI stages on 2 cores (from the stamps that `.ci/run` prints): set-up (venv and pip) 46 s; netlists
and layouts 3 s; pytest 42 s (206 cases and one listed miss); sign-off 30 s.

## The budget, mended with these figures

The plan's budget (the plan "durloom — architecture", section 9) put set-up at 3 min, netlists and layouts at 3 to
8 min, pytest at 3 to 6 min, and drc, lvs and pex at 6 to 15 min. Measured here, with three cells:
set-up 0.8 min, layouts 0.05 min, pytest 0.7 min, drc/lvs/pex 0.3 min, faults 0.3 min. The
sign-off's spec stage and its faults on benches (the quarter-W and chopper faults) do not exist
yet; the plan's estimates for them (17 and 25 min on 2 cores) stand unmeasured. On 2 cores the
measured part is 2.0 min of the 60 min limit; the remaining plan estimate is dominated by
simulation (about 42 min on 2 cores) and is to be re-measured in the issues that add the benches.

## After the repair issue (commit ddfddf9, 2026-12-20)

The sign-off now also runs the `bridge` bench at ten corners (one ngspice run each, about 1 s).

| run | command | wall time | verdict |
|---|---|---|---|
| CI, clean clone, empty HOME, 8 cores | `env -i PATH=… HOME= PDK_ROOT=$PDK_ROOT bash .ci/run` | 141 s | green (SIGNOFF OPEN) |

Stages (stamps of `.ci/run`): set-up, netlists and layouts 48 s; `make test` 53 s (301 cases and
one listed miss); sign-off 40 s (faults 30 s, drc 9 s, spec 3 s). The 2-core figures above were
not re-measured in this issue.

## After the RDAC and the pair primitives (commit 94e17a9, 2026-12-21)

The sign-off now holds 13 cells (bridge_rdac among them: 230 devices), the `bridge_rdac` and
`rdac` benches at ten corners and 40 mismatch samples of `rdac`, and three faults; CI also runs
`make check-rings`.

| run | command | wall time | verdict |
|---|---|---|---|
| CI, clean clone, empty HOME, 8 cores | `env -i PATH=… HOME= PDK_ROOT=$PDK_ROOT bash .ci/run` | 243 s | green (SIGNOFF OPEN) |

Stages (stamps of `.ci/run`): set-up, netlists, layouts and the ring rule 41 s; `make test` 156 s
(768 cases and one listed miss); sign-off 46 s (faults 23 s, spec 21 s with the 40 samples, drc
12 s). The 2-core figures were not re-measured.
