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

`taskset -c 0,1 caswing fit --jobs 2` ran at commit 88ec099 on a build folder that held only the sweeps, the
leakage records and their stage records of the shipped plan, while other jobs used cores 2 to 7. This host is an
Intel Xeon at 2.0 GHz with AVX-512. Each device and corner is one worker, and `caswing fit` prints the CPU time of
each fit. The evaluations count every evaluation of the model, those of the Jacobians included, and the steps
count the solver's iterations. The fit records are equal to the bit to those of `caswing run --jobs 6` on the
same sweeps.

| device | corner | evaluations | first stage | current terms | last pass | cells' length pass | CPU time |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 5857 | 3844 in 899 steps | 259 in 51, ftol | 189 in 21, ftol | 1565 in 195, ftol | 79.9 s |
| sg13_lv_pmos | tt | 8495 | 4143 in 951 steps | 213 in 42, ftol | 742 in 82, ftol | 3397 in 419, ftol | 157.0 s |
| sg13_lv_nmos | ff | 7782 | 4575 in 1086 steps | 293 in 57, ftol | 556 in 61, ftol | 2358 in 291, ftol | 116.9 s |
| sg13_lv_pmos | ff | 8640 | 4955 in 1146 steps | 233 in 46, ftol | 303 in 33, ftol | 3149 in 386, xtol | 149.4 s |
| sg13_lv_nmos | ss | 4975 | 3505 in 837 steps | 151 in 30, ftol | 245 in 27, ftol | 1074 in 132, ftol | 60.6 s |
| sg13_lv_pmos | ss | 8046 | 3260 in 754 steps | 293 in 58, ftol | 731 in 81, ftol | 3762 in 460, ftol | 163.4 s |

The six fits took 727.2 s of CPU, 12.1 CPU minutes against the 5 that the plan gives them, and the stage took
432 s of wall time on the two cores. The budget is not met on this host. The same command with the body sweep of
commit f25be71 (0.05 and 1.2 V alone) took 459.5 s of CPU here, so this host alone takes the fit past its budget,
and the body sweep's further drain biases add 58%. On the AMD EPYC host of commit db2e06f the six fits of that
body sweep took 176.9 s; this change was not run there. Every pass ended on its tolerance, each curve fit of the
first stage and the four term fits of the second included. ftol is a fall of the cost under 1e-8 of itself in a
step, and xtol a step under 1e-8 of the parameters.

The fit takes every third point of the gate sweeps and of the output sweep's drain steps, 23,356 to 24,106 points
a device and corner, of which the cells' length pass takes those at 0.13 um. The stages before it take the body
sweep at 0.05 and 1.2 V alone, and their evaluations are those of commit f25be71 to the count. The cells' length
pass takes most of the time, and it grows with the body sweep's points at the first fit length.

## One answer

`taskset -c 2-7 .venv/bin/python reports/one_answer.py --build build`, with `--folder` set to a scratch folder, ran
the four arms one after the other at commit 7368149 on the Intel Xeon host, each with its fit on two workers (one in
the last arm), on the sweeps of the shipped plan and the pending list of that commit. The largest range differences
are against the shipped arm, over the 28 ranges of a corner, and the pending rows are the ranges that must stand by
the guard band together with the parameters near a bound. The fit CPU time is that of the six fits of the arm.

| corner | arm | `nmos_above_pct` | `nmos_below_dec` | `pmos_above_pct` | `pmos_below_dec` | largest range difference above (%) | below (dec) | pending rows | fit CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | shipped | 4.3265 | 0.03982 | 4.3703 | 0.04771 | | | 24 | 451.8 s |
| tt | starts times 1 + 1e-4 | 4.3265 | 0.03982 | 4.3703 | 0.04771 | 0.0011 | 6.9e-07 | same | 470.8 s |
| tt | own kernels | 4.3265 | 0.03982 | 4.3703 | 0.04771 | 0.0007 | 4.5e-07 | same | 454.0 s |
| tt | one worker | 4.3265 | 0.03982 | 4.3703 | 0.04771 | 0 | 0 | same | 448.5 s |
| ff | shipped | 4.7358 | 0.04706 | 4.3029 | 0.02430 | | | 34 | |
| ff | starts times 1 + 1e-4 | 4.7357 | 0.04710 | 4.3029 | 0.02442 | 0.0071 | 3.4e-05 | same | |
| ff | own kernels | 4.7358 | 0.04706 | 4.3029 | 0.02429 | 5.3e-05 | 3.1e-07 | same | |
| ff | one worker | 4.7358 | 0.04706 | 4.3029 | 0.02430 | 0 | 0 | same | |
| ss | shipped | 4.7794 | 0.03941 | 3.8780 | 0.03437 | | | 16 | |
| ss | starts times 1 + 1e-4 | 4.7795 | 0.03941 | 3.8780 | 0.03437 | 0.012 | 6.7e-05 | same | |
| ss | own kernels | 4.7792 | 0.03941 | 3.8776 | 0.03437 | 0.016 | 9.5e-05 | same | |
| ss | one worker | 4.7794 | 0.03941 | 3.8780 | 0.03437 | 0 | 0 | same | |

All three arms agree with the shipped arm within t, 0.05 percentage point and 0.001 decade, and the worker arm
wrote fit records equal to the bit to the shipped arm's. At commit 88ec099 the kernel arm did not agree at ss,
where the PMOS cells' length pass ended in another minimum on numpy's AVX-512 kernels. On the test plan, at its
fast corner alone, the start arm moves `pmos_below_dec` by 0.0019 decade on the AMD EPYC host of commit db2e06f and
by less than t here, and that case stands as `miss:one_answer_test_plan`.

## Tests and CI

On a clean clone of commit 88ec099 with an empty `HOME`, `taskset -c 0,1 bash .ci/run` took 1505 s of wall time on
the Intel Xeon host and ended in SIGNOFF OPEN with its three faults caught. In it `make test` took 553.5 s (1513
passed, 15 listed misses that failed and one, `miss:one_answer_test_plan`, that passed, as it does on this host)
against the 5 minutes that the plan gives it. The budget is not met on this host. At commit db2e06f, on the AMD
EPYC host, the same suite took 198.4 s and `.ci/run` 436 s. The suite runs in two pytest workers, and one whole
`caswing run` of the test plan in the session serves every test that needs a finished build.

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

## Compiled model against PSP

`benchmarks/model_speed.py` runs two decks at tt, each on PSP and on the compiled model with one ngspice thread.
The two netlists of a deck differ only in their model lines, the kit's subcircuits through
`.lib cornerMOSlv.lib mos_tt` on PSP, and `pre_osdi` of the compiled module, the tt card and `N` instances on the
compiled model. Both use caswing's `reltol=1e-5` and `abstol=1e-14`. The DC deck is caswing's NMOS transfer
sweep, one device a length at W 1 um for the 15 lengths from 0.13 to 10 um, with the gate from 0 to 1.5 V in
5 mV steps at six drain biases, saving the drain currents only. The transient deck is a five-stage chain of
inverters with the transistors of `sg13g2_inv_1` as the kit's cell netlist gives them (NMOS W 0.74 um, PMOS W
1.12 um, L 0.13 um) at 1.2 V, driven by a pulse with 20 ps edges and run for 4 ns with a maximum step of 1 ps.
The compiled model has channel current only and no charges yet, so in both netlists every stage output carries
5 fF and the last one a load of 20 fF more.

The script runs each deck once unmeasured and then five times, the two models taking turns. The CPU time of a
run is the user and system time of its ngspice process, and the analysis rows give ngspice's own `rusage`
analysis time, which leaves out reading the netlist and the kit's libraries. Each ratio is the compiled run's
time over that of the PSP run just before it, averaged over the five pairs. Times and ratios are the mean and
standard deviation. The runs used commit 7937398 and its compiled module and tt cards, on core 6, while a
clean-clone CI run used cores 2 and 3:

`taskset -c 6 .venv/bin/python benchmarks/model_speed.py --va build/va --runs 5`

| what | PSP CPU s | compiled CPU s | ratio | runs |
|---|---|---|---|---|
| DC transfer sweep, whole run | 1.240 ± 0.054 | 0.204 ± 0.022 | 0.164 ± 0.013 | 5 |
| DC transfer sweep, analysis | 0.969 ± 0.036 | 0.167 ± 0.018 | 0.172 ± 0.015 | 5 |
| inverter chain transient, whole run | 1.489 ± 0.087 | 0.204 ± 0.027 | 0.137 ± 0.015 | 5 |
| inverter chain transient, analysis | 1.214 ± 0.057 | 0.168 ± 0.024 | 0.138 ± 0.017 | 5 |

The compiled model needs 0.14 to 0.17 of PSP's CPU time for the same work, so it runs six to seven times as
fast. The DC sweep took 5429 Newton iterations on PSP and 5379 on the compiled model, and the chain 4029 and 4026
accepted time points. The script checks every run's output. Each swept device draws more than 1 uA, and each
stage of the chain swings past 10 % and 90 % of the supply and crosses 0.6 V once for every input edge,
inverting, after the stage that drives it. The first edge reaches the last stage after 267.4 ps on PSP and
150.2 ps on the compiled model, since PSP adds its own gate and junction charge to the node capacitors. The
chain's ratio therefore holds for the compiled model without charges only.

On this machine the standard deviation of one deck's CPU time was 4 to 13 % of its mean. An earlier run of the
same command on the working tree before commit 7937398, with the same channel current but for the form of the
gate term of n, gave ratios of 0.174, 0.189, 0.152 and 0.162 for the four rows.

The same script on commit bc2d302, whose channel current is the charge-sheet form with the cells' length
terms, and its compiled module and tt cards, while a clean-clone CI run used cores 2 and 3:

`taskset -c 7 .venv/bin/python benchmarks/model_speed.py --va build/va --runs 5`

| what | PSP CPU s | compiled CPU s | ratio | runs |
|---|---|---|---|---|
| DC transfer sweep, whole run | 0.901 ± 0.225 | 0.294 ± 0.094 | 0.326 ± 0.057 | 5 |
| DC transfer sweep, analysis | 0.681 ± 0.187 | 0.270 ± 0.088 | 0.398 ± 0.068 | 5 |
| inverter chain transient, whole run | 0.737 ± 0.096 | 0.260 ± 0.035 | 0.361 ± 0.086 | 5 |
| inverter chain transient, analysis | 0.566 ± 0.078 | 0.240 ± 0.033 | 0.436 ± 0.106 | 5 |

The compiled model now needs 0.33 to 0.44 of PSP's CPU time, two to three times what the form of Eq. (5) took.
Each evaluation solves the source and drain charges by six Newton steps each, twice for the source, and the
transfer sweep's device at 0.15 um runs the channel twice for the blend between the first two knots. The
deviations are wider than before, 12 to 32 % of a mean, since the machine was loaded. The DC sweep took 5332
Newton iterations on the compiled model and the chain 9501 iterations over 4026 time points, against 5429 and
9943 over 4029 on PSP. The first edge reaches the last stage after 152.0 ps on the compiled model.

## Emitted model and devices bench

Each command ran under `taskset -c 0,1` on a build folder that held only the sweeps of the shipped plan, at
commit 7937398, while a clean-clone CI run used cores 2 and 3.

| command | ngspice runs | cache hits | wall time | CPU time |
|---|---|---|---|---|
| `caswing fit --jobs 2` | 0 | 0 | 174.8 s | 320.3 s, the six fits |
| `caswing emit` | 0 | 0 | 4.0 s | OpenVAF compile 0.6 s |
| `caswing bench devices --jobs 2`, empty cache | 48 | 0 | 24.2 s | 39.6 s user and system |
| `caswing bench devices --jobs 2`, PSP decks from the main cache | 24 | 24 | 9.8 s | 12.1 s user and system |

The six fits took 47.1 to 64.4 s of CPU each, 5.3 CPU minutes in all, past the 5 minutes that the plan gives
all fits. The machine ran slower than at the fit's first measurement: run side by side, one core each, the fit
of `sg13_lv_nmos` at tt took 51.8 s at commit 64ea1ee (25.8 s in the table above) and 57.3 s at commit 7937398,
whose model adds the width term of n and whose fit took 1447 evaluations against 1326. The devices bench runs
16 decks a corner, the eight sweep decks of both devices on PSP and on the compiled model. signoff runs it once
a corner from the project's root on the cache and the `build/va` that `caswing run` filled, and the compiled
decks name the module and card by the same absolute paths there, so each of its runs finds all 16 decks in the
cache.

## Leakage stage

`caswing leakage --jobs 2` ran under `taskset -c 0,1` with an empty build folder and cache, at commit 6fbbac7,
and `/usr/bin/time` measured it.

| command | ngspice runs | cache hits | wall time | CPU time |
|---|---|---|---|---|
| `caswing leakage --jobs 2` | 6 | 0 | 21.7 s | 36.1 s user, 1.0 s system |

The stage runs one deck a device and corner and fits the junction, overlap and GIDL forms of each in a worker
of its own.
