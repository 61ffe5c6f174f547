# Budget

These are the run counts and wall times of the stages built so far, measured on two cores of this machine
with an empty build folder and cache. Each command ran under `taskset -c 0,1` with `--jobs 2`.

## Whole run

| command | ngspice runs | cache hits | wall time |
|---|---|---|---|
| `caswing run --jobs 2` on the shipped plan | 67 | 6 | 19.2 s |

The 67 runs are the 32 gate and output sweep decks (four sweep kinds at three corners and two devices, and the
transfer and width sweeps of ff and ss again at 25 C), the 24 constant-current decks (plain, with the added
resistance, and PSP's own series resistance as the section has it and with its `rsw1` multiplier at 0, at
three corners and two devices), the six capacitance decks and the five level-3 decks. The sections bench
finds its six decks in the cache that the sweep stage filled. Each stage plans these counts in its
`planned_runs` function and stops before its first run when it has more decks to run.

The earlier figure of this table, 55 runs in 40.9 s and 41.8 s at commit 1a3024e, ran extraction on one core
and drew the figures with `tight_layout`. Extraction and figures now run over the workers.

## Fit

`caswing fit --jobs 2` ran under `taskset -c 2,3` on a build folder that held only the sweeps of the shipped
plan, at commit 1542153, while a clean-clone CI run used cores 0 and 1. Each device and corner is one worker,
and `caswing fit` prints the CPU time of each fit.

| device | corner | lmfit evaluations in the last pass | CPU time |
|---|---|---|---|
| sg13_lv_nmos | tt | 1368 | 25.8 s |
| sg13_lv_pmos | tt | 1500 | 31.4 s |
| sg13_lv_nmos | ff | 1372 | 26.7 s |
| sg13_lv_pmos | ff | 1500 | 29.3 s |
| sg13_lv_nmos | ss | 1367 | 22.7 s |
| sg13_lv_pmos | ss | 1500 | 28.0 s |

The six fits took 163.9 s of CPU, 2.7 of the 5 CPU minutes that the plan gives all fits, and the stage took
91 s of wall time on the two cores. Each PMOS fit ends at the count of 1500 evaluations of its last pass.

## Slices

Each slice ran `caswing sweep --corner C --device D` and then `caswing extract --corner C --device D` on an
empty build folder. A tt slice runs nine decks, the four gate and output sweeps, four constant-current decks
and one capacitance deck. A ff or ss slice also runs its transfer and width decks at 25 C, which makes 11.

| corner | device | decks | sweep | extract |
|---|---|---|---|---|
| tt | sg13_lv_nmos | 9 | 2.0 s | 1.1 s |
| tt | sg13_lv_pmos | 9 | 2.1 s | 1.0 s |
| ff | sg13_lv_nmos | 11 | 2.6 s | 1.3 s |
| ff | sg13_lv_pmos | 11 | 2.8 s | 1.3 s |
| ss | sg13_lv_nmos | 11 | 3.4 s | 1.5 s |
| ss | sg13_lv_pmos | 11 | 3.1 s | 1.5 s |

Every slice finishes well inside the five minutes that the design review (R13) sets.

## Warm run

`reports/warm_run.sh` starts from an empty build folder and cache and runs three commands of the shipped
plan on it, one after the other, each under `taskset -c 0,1` with `--jobs 2`. The first is a cold
`caswing sweep`, the second a first `caswing run` that makes the rest, and the third a warm `caswing run`. The
bound is a warm run in at most half the wall time of the cold sweep, and the script exits 1 past it.

| step | command | ngspice runs | cache hits | wall time |
|---|---|---|---|---|
| cold sweep | `caswing sweep --jobs 2` | 62 | 0 | 10.71 s |
| first run | `caswing run --jobs 2` | 5 | 6 | 9.09 s |
| warm run | `caswing run --jobs 2` | 0 | 0 | 0.38 s |

The warm run took 0.035 of the cold sweep's wall time. Every stage found its record, key, inputs and outputs
unchanged and kept its outputs, so the warm run looked up no deck. The first run kept the sweeps of the cold
sweep and ran the extraction, both benches and the report. At commit 1a3024e, before the stage records, the
same plan gave a cold sweep of 13.8 s and a warm run of 41.7 s, with every deck in the cache (61 hits), in one
run of the same three steps while other work shared the machine.

The other figures of this page come from runs of the working tree of issue 19 before it was committed, with
nothing else running on the machine.
