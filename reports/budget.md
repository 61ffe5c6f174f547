# Budget

These are the run counts and wall times of the stages built so far, measured on two cores of this machine
with an empty build folder and cache. Each command ran under `taskset -c 0,1` with `--jobs 2`.

## Whole run

| command | ngspice runs | cache hits | wall time |
|---|---|---|---|
| `caswing run --jobs 2` on the shipped plan | 55 | 6 | 40.9 s and 41.8 s |

The 55 runs are the 32 gate and output sweep decks (four sweep kinds at three corners and two devices, and the
transfer and width sweeps of ff and ss again at 25 C), the 12 constant-current decks (plain and with the
added resistance, at three corners and two devices), the six capacitance decks and the five level-3 decks.
The sections bench finds its six decks in the cache that the sweep stage filled.

Against the commit before the constant-current and capacitance sweeps (a259e43, 37 runs, 36.7 s and 36.2 s
in the same two runs, taken in turn), the two sweeps add 18 runs and about 5 s. On their own, through the
sweep stage on an empty cache, the 12 constant-current decks take 1.2 s of wall time and 1.7 s of ngspice
CPU, and the six capacitance decks 1.1 s and 1.6 s.

## Slices

Each slice ran `caswing sweep --corner C --device D` and then `caswing extract --corner C --device D` on an
empty build folder. A tt slice runs seven decks, the four gate and output sweeps, two constant-current decks
and one capacitance deck. A ff or ss slice also runs its transfer and width decks at 25 C, which makes nine.

| corner | device | decks | sweep | extract |
|---|---|---|---|---|
| tt | sg13_lv_nmos | 7 | 2.9 s | 3.6 s |
| tt | sg13_lv_pmos | 7 | 2.7 s | 2.6 s |
| ff | sg13_lv_nmos | 9 | 3.5 s | 3.3 s |
| ff | sg13_lv_pmos | 9 | 3.9 s | 3.6 s |
| ss | sg13_lv_nmos | 9 | 3.8 s | 4.6 s |
| ss | sg13_lv_pmos | 9 | 3.7 s | 3.3 s |

Every slice finishes well inside the five minutes that the design review (R13) sets.
