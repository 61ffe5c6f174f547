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
| `caswing bench level3` | `tests/cases/level3_integral.sp` | `build/bench/level3.md`, and prints its two figures |
| `caswing report` | extraction, bench | `build/report/index.md`, `build/report/thresholds.csv` |
| `caswing run` | plan | all of the above, in that order |

`sweep` and `extract` take `--corner` and `--device` to rerun a slice, and every stage takes `--plan`,
`--build` and `--jobs` (ngspice workers, by default the core count). A stage that finds its input missing
stops with an error that names the file. Run a whole `caswing run` in the background with its output in
`build/run.log`; the progress counts are also in `build/progress.txt`.

## Sweeps and cache

Each transfer deck holds one device at one corner and temperature, with one instance a length, and one
nested `dc` sweep covers every gate and drain bias. Every deck runs in its own folder under
`build/runs/` with one ngspice thread. A finished run is cached under `build/cache/`, keyed by the deck,
every file that ngspice reads for it, the ngspice version and the output parser's version. A failed run
is never cached and stops the stage.

## Tests and CI

`make test` runs the unit tests. `.ci/run` installs what it uses, runs `make test`, `caswing run` and
`signoff run signoff/caswing.toml`, refuses an accuracy row of a defined bench on the pending list, and
prints `signoff/pending`. The design review and the test that covers each of its findings are in
`doc/design_review.rst`.
