# Drain leakage forms

Far below threshold PSP's drain current holds more than the channel current. We take the other parts from
PSP's own operating-point outputs and fit one compact form to each. In the polarity-free sense that PSP gives
for both types,

    ide = ids + iavl + igidl - ijd - igd

with `ijd` the drain junction (the sum of `ijdbot`, `ijdsti` and `ijdgat`), `igd` the gate-drain overlap
tunnelling and `igidl` the gate-induced drain leakage. The forms are in `caswing/leakage.py`, the sweep and the
fit in `caswing/leakage_fit.py` and `caswing/decks/leakage.sp.j2`, and the same forms in Verilog-A in
`veriloga/caswing_leakage.vams`.

## Forms

Biases are the drain's own Vgd and Vdb in the NMOS-like sense (Vdb > 0 is reverse bias), currents flow into
the drain, lengths are in um and Vt is kT/q at the corner temperature. One finger of drawn width W with the
drain area AD and perimeter PD has the gate edge WE = W + `edge_offset`, as PSP's `weff`.

    reverse:   J(V) = diffusion (1 - exp(-V/Vt)) + generation V/(V + knee) (1 + V/1V)^power
    forward:   J(V) = J'(0) V - forward_diffusion (e^x - 1 - x) - forward_recombination (e^(x/2) - 1 - x/2),
               x = -V/Vt
    junction   = AD J_bottom(Vdb) + (PD - WE) J_sti(Vdb) + WE J_gate_edge(Vdb)

    u          = sqrt((Vgd - kink)^2 + rounding^2)
    overlap    = -WE scale saturation tanh(Vgd/saturation) exp(linear u + square u^2 + skew Vgd)

    Vox        = 0.05 ln(1 + exp((onset - Vgd)/0.05))
    T          = sqrt(Vox^2 + (body Vdb)^2 + 1e-6)
    GIDL       = WE scale Vdb Vox T exp(-field/T)

The forward branch of the junction starts at 0 V with the reverse branch's slope J'(0) = diffusion/Vt +
generation/knee, so value and slope are continuous there. Its two exponentials are the diffusion (ideality 1)
and depletion-region (ideality 2) currents that PSP gives in forward bias. Beyond 40 Vt of forward bias the
exponential goes on as a straight line, so that a Newton step far into forward bias does not overflow. The
reverse branch's diffusion term is a shape term of the fit, a poor saturation current for forward bias, which
is why the forward branch has its own.

PSP splits the junction with the geometry that it builds for `swjuncap = 3`. It takes the instance's AD and PD
as totals over its fingers, and at two fingers its junction current is twice that of one finger with AD/2,
PD/2 and the finger's WE. The kit's subcircuit sets AD and PD from w and ng when the instance gives no `as`;
`leakage.kit_drain_geometry` and the Verilog-A functions `leakage_kit_area` and `leakage_kit_perimeter` give
the same per finger.

## Fit

One deck a device and corner (`leakage.sp.j2`) ties drain and source to 0 V, so the channel carries nothing,
and sweeps the gate from -1.6 to 1.6 V and the bulk so that Vdb runs from -0.5 to 2.8 V, in the steps of the
plan's `[leakage]` table. It places the narrowest, a middle and the widest cell width of the plan's `[body]`
table (0.42, 0.74 and 1.12 um on the shipped plan) at the cells' length of 0.13 um, and saves `ide`, `ids`,
`iavl`, `igidl`, `igd`, `igcd`, `ijd` with its three components, and `weff`. The loader refuses a run whose
parts do not add up to `ide`, whose junction components do not add up to `ijd`, or whose drain source disagrees
with `ide`. Each fit is SciPy's `least_squares` on log10(form/PSP) from two to six fixed starts with at most
4000 evaluations each, so the coefficients are the same on every run. The points of the shipped plan, with its
steps of 20 mV in Vgd and 50 mV in Vdb, are these.

| part | points fitted, each device and corner |
|---|---|
| each junction component | 198: three widths, Vdb -0.5 to 2.8 V in 50 mV steps without 0 V, at Vgd 0 V; reverse and forward branch in turn |
| overlap | 26 880: three widths, Vdb 0.05 to 2.8 V, Vgd -1.6 to 1.6 V in 20 mV steps without 0 V; points below 0.1 pA weigh a third |
| GIDL | 5 082 to 7 842: the points of the overlap's plane where PSP gives more than 1e-17 A |

The overlap current leaves out `igcd`, the drain's share of the gate-channel current, which flows only with
an inverted channel.

## Errors

Worst |log10(form/PSP)| over the bench's reach (Vdb 0.05 to 2.7 V, Vgd -1.5 to 1.5 V, three widths) where
PSP's part is above 1 pA. "None" means the part never reaches 1 pA there. Total is junction plus overlap plus
GIDL against the same sum of PSP's parts.

| device | corner | bottom | STI | gate edge | junction | overlap | GIDL | total |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | none | none | none | none | 0.0047 | none | 0.0047 |
| nmos | ff | none | none | none | none | 0.0058 | 0.0074 | 0.0058 |
| nmos | ss | none | none | 0.0005 | 0.0004 | 0.0037 | none | 0.0048 |
| pmos | tt | none | none | none | none | 0.0058 | 0.0013 | 0.0060 |
| pmos | ff | none | none | none | none | 0.0100 | 0.0011 | 0.0100 |
| pmos | ss | none | none | 0.0006 | 0.0006 | 0.0046 | 0.0018 | 0.0039 |

At every bias of that reach and of the forward rows, however small the current, each junction component is
within 0.0027 decade of PSP's in reverse bias and within 0.062 decade in forward bias. In forward bias the junction is within 0.031
decade wherever it exceeds 1 pA. The record of each corner (`build/leakage/<corner>.json`) holds these
figures for every part.

## In the emitted model

`veriloga/caswing_mos.va` includes `caswing_leakage.vams` and adds the drain leakage of each finger at the
drain's own Vgd and Vdb, whichever way the channel conducts. The junction current and GIDL flow from drain to
bulk, and the overlap current from drain to gate. An instance without `ad` or `pd` (totals over its fingers,
in m² and m) takes the kit's drain of its w and ng, as the devices bench's instances do. The card carries the
coefficients of the leakage record of its corner, and `caswing emit` refuses a record of another corner or
temperature than the fit's. In Python `model.terminal_current` gives the same drain-terminal current and
`model.leakage_current` the leakage alone.

The module adds the same parts at the source, at the source's own Vgs and Vsb, from `as` and `ps` or the kit's
source, which differs from its drain with an even finger count (`leakage.kit_source_geometry`). PSP's source
mirrors its drain, and a cell's off device leaks through both. `model.source_leakage_current` gives the same
in Python, and `tests/test_veriloga.py` checks it against the compiled module at six points at ss with drain
and source at one voltage. None of the source leakage reaches the drain terminal that the devices bench judges.
We ran PSP over the bench's reach at L 0.13 and 10 um (W 0.42, 0.74 and 1.12 um, Vgs 0 to 1.5 V in
10 mV steps, Vds 0.05 to 1.5 V, Vsb 0 to 1.2 V). At every point of 10 pA and more `ide` equals the drain-side
sum `ids + iavl + igidl - ijd - igd` within 1e-9 of itself, and the drain source's current equals `ide` within
1.5e-4. The source parts (`ijs`, `igs` and `igisl`) are large beside the drain current only for the PMOS at
ss, where the source junction at Vsb 1.2 V reaches 124 pA.

| device | corner | largest source-side share of the drain current, L 0.13 um | the same, L 10 um |
|---|---|---|---|
| nmos | tt | 0.0003 | 0.005 |
| nmos | ff | 0.0008 | 0.007 |
| nmos | ss | 0.068 | 0.048 |
| pmos | tt | 0.010 | 0.017 |
| pmos | ff | 0.021 | 0.035 |
| pmos | ss | 0.95 | 0.96 |

## Running

    caswing leakage [--corner tt] [--device sg13_lv_nmos] [--jobs 2]

runs the decks through caswing's job pool and cache, fits each device and corner in a worker of its own and
writes one record a corner. A device left out of the selection keeps its entry from the last run.
`leakage.read_leakage` reads the coefficients of one device from a record into `leakage.Leakage`, which
refuses a missing, unknown, non-numeric or non-finite coefficient by name, and refuses a record of another
corner or temperature when it is given them.
