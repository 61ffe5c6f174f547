# caswing

caswing measures the IHP SG13G2 low-voltage MOS models the way a library team needs them. It sweeps
`sg13_lv_nmos` and `sg13_lv_pmos` in ngspice on the kit's own PSP models, extracts the threshold by five
methods, and reports threshold, swing and DIBL for every device and length. The single-equation fit, the
emitted Verilog-A model, the rebuilt cells and their Liberty come in later parts, and each stands on
`signoff/pending` until it is built.

## Set-up

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make run` | creates `.venv`, installs caswing, and runs `caswing run` on the plan shipped in the package |
| `make test` | creates `.venv`, installs caswing with its test dependencies, and runs pytest |

caswing needs Python 3.11, ngspice, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. It sets
`PDK=ihp-sg13g2` for its own ngspice runs and copies the kit's `.spiceinit` into each run folder.

The project also needs `signoff`, the sign-off tool of this machine. `signoff run signoff/caswing.toml`
judges what caswing has built, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands on `signoff/pending`.

## Commands

| command | reads | writes |
|---|---|---|
| `caswing sweep` | plan, kit | `build/sweeps/*.npz`, one a device, corner and temperature |
| `caswing extract` | sweeps | `build/extract/thresholds-*.csv` |
| `caswing bench level3` | `caswing/decks/level3.sp.j2` | `build/bench/level3.json`, and prints its two figures |
| `caswing report` | extraction, bench | `build/report/index.md`, `build/report/thresholds.csv` |
| `caswing run` | plan | all of the above, in that order, and `build/run.log` |

Each stage is a module under `caswing/stages/` with one entry point, `run(plan, build, selection)`, and
the sweep and the level-3 bench also take the number of ngspice workers. A stage writes only into its own
folder under `build/`, and the stages share the run folders and the cache. `run`, `sweep`, `extract` and
`report` take `--corner` and `--device` to work on a slice, and every command takes `--plan`, `--build` and
`--jobs` (ngspice workers, by default the core count). A stage that finds its input missing stops with an
error that names the file.

A whole `caswing run` can go in the background. It writes its messages and progress lines to `build/run.log`
as well as to the console, and `build/progress.txt` holds the latest deck counts, one line a stage. On a
terminal the progress line is rewritten in place, and elsewhere each count is a new line.

Every command locks the build folder for as long as it runs, through `build/caswing.lock`. A second command
on the same folder stops at once with one line that names the holder's pid, command line and start time. The
lock goes with the process that holds it, so a lock file left by a killed run blocks nothing.

Ctrl-C (SIGINT) terminates the running ngspice runs, and caswing stops with `caswing: interrupted` and exit
status 130. SIGTERM does the same with `caswing: terminated` and exit status 143. Results are written under a
temporary name and renamed, so an interrupted command leaves no half-written file.

Every file that a stage reads is checked before use. A plan value of the wrong type, a plan that is not UTF-8,
a damaged sweep file, a sweep made with another plan, and an extraction table that is cut short, lacks a
length or holds a field in another format each stop the command with one line that names the file and the
key, line or column.

## Plan and corners

The plan names the kit, the corners, the devices and the transfer sweep. Each `[[corner]]` gives `name`,
`temp` (C) and `vdd` (V), the same values as the corners of `signoff/caswing.limits.toml`, and the kit maps
the name to its section of `cornerMOSlv.lib`. caswing builds one record a corner from these (name, section,
temperature and supply) and hands it to every stage.

| corner | section | temperature (C) | supply (V) |
|---|---|---|---|
| tt | `mos_tt` | 25 | 1.2 |
| ff | `mos_ff` | -40 | 1.32 |
| ss | `mos_ss` | 125 | 1.08 |

The shipped plan holds `tt` only.

## Threshold methods

`doc/methods.md` defines the five methods. Linear extrapolation, the ratio method and the integral function
each take Vd/2 off their intercept, so all three give the threshold of linear extrapolation less Vd/2. The
ratio and integral-function methods fit a window that starts 200 mV above the method's own threshold, solved
as a fixed point, so that series resistance does not move it. DIBL at each drain bias comes from that bias's
own constant-current threshold, and reads failed with its reason where either threshold failed.

## Sweeps and cache

Each transfer deck holds one device at one corner and temperature, with one instance a length, and one
nested `dc` sweep covers every gate and drain bias. Every deck runs in its own folder under
`build/runs/` with one ngspice thread. A finished run is cached under `build/cache/`, keyed by the deck,
every file that ngspice reads for it, the ngspice version and the output parser's version. A failed run
is never cached and stops the stage, and its message quotes the first error line that ngspice wrote, from
its console or its log, whichever came first.

## The level-3 bench

The level-3 bench renders `caswing/decks/level3.sp.j2` once for each series resistance, and each job carries
its resistance as data. The bench writes the threshold of every method at every resistance, each failed
extraction with its reason, and the two figures to `build/bench/level3.json`, and the report draws its
level-3 table from that file.

## Tests and CI

`make test` runs the unit tests. A test case that fails stays in as a strict xfail whose reason is a `miss:`
row of `signoff/pending` with what the case measured, and `tests/test_misses.py` holds the two lists
together. `pytest -s tests/test_second_derivative_window.py` prints the distance of the second-derivative
threshold from the constant-current one at every length of the shipped plan at tt. `.ci/run` installs what it uses, runs `make test`, `caswing run` and
`signoff run signoff/caswing.toml`, refuses an accuracy row of a defined bench on the pending list, and
prints `signoff/pending`. `signoff` runs the level-3 bench once for each corner, all at the same time, so
the bench's command in `signoff/caswing.toml` gives each run a build folder of its own under `$SIGNOFF_DIR`.
The design review and the test that covers each of its findings are in `doc/design_review.rst`.
