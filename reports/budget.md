# Budget

These are the run counts and wall times of the stages built so far, measured on two cores of this machine
with an empty build folder and cache. Each command ran under `taskset -c 0,1` with `--jobs 2`.

## Whole run

| command | ngspice runs | cache hits | wall time |
|---|---|---|---|
| `caswing run --jobs 2` on the shipped plan | 37 | 6 | 41.7 s |

The 37 runs are the 32 sweep decks (four sweep kinds at three corners and two devices, and the transfer and
width sweeps of ff and ss again at 25 C) and the five level-3 decks. The sections bench finds its six decks in
the cache that the sweep stage filled.

## Slices

Each slice ran `caswing sweep --corner C --device D` and then `caswing extract --corner C --device D` on an
empty build folder. A tt slice runs four decks. A ff or ss slice also runs its transfer and width decks at
25 C, which makes six.

| corner | device | decks | sweep | extract |
|---|---|---|---|---|
| tt | sg13_lv_nmos | 4 | 2.8 s | 2.9 s |
| tt | sg13_lv_pmos | 4 | 2.5 s | 3.5 s |
| ff | sg13_lv_nmos | 6 | 3.9 s | 4.0 s |
| ff | sg13_lv_pmos | 6 | 2.9 s | 3.2 s |
| ss | sg13_lv_nmos | 6 | 3.1 s | 3.7 s |
| ss | sg13_lv_pmos | 6 | 3.1 s | 4.4 s |

Every slice finishes well inside the five minutes that the design review (R13) sets.
