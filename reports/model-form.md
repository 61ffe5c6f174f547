# Channel-current form at the cells' length

The devices bench misses at every corner, and each worst point lies in the range of the rebuilt cells (L 0.13
um). This report measures how much of that miss comes from the form of the channel current and how much from
the way its parameters follow width, source-bulk bias and drain bias. All figures are for `sg13_lv_nmos` at
`tt`, on the sweeps of `caswing run` with the shipped plan, from `benchmarks/model_form/model_form.py`.

## Forms

The shipped form is `caswing.model.evaluate`: Eq. (1) of the subthreshold-swing paper with the overdrive of
Eq. (5) and our own terms. The charge form, `benchmarks/model_form/charge_model.py`, keeps Eq. (8), Eq. (9)
with our terms, the mobility and Rds, and changes five things.

| change | reason |
|---|---|
| the source and drain charges solve 2q + ln q = (Vgs - Vth - Vdsx) / (n Vt), in place of Eq. (5) | Eq. (5) gives a current that goes as Vgte squared below threshold, so n is twice the physical swing and moderate inversion takes a fixed shape |
| the current is drift plus diffusion, 2 n Vt^2 (qs^2 + qs - qd^2 - qd), over 1 + lam (qs - qd) with lam = 2 Vt / (Leff Ec) | the diffusion part carries the current below threshold without the diffusion knee |
| Vdsat comes from the drain charge at which the velocity-saturated current peaks | the knee of Vdsx follows the charge, not a share of Vdsat |
| a Coulomb term in the mobility, coulomb (cbulk sqrt(phi + Vsb) / (cbulk sqrt(phi + Vsb) + Q))^2 | the mobility near threshold falls with the depletion charge, more so with source-bulk bias |
| the drain term of Eq. (9) falls as 1 / (1 + dcharge qs), with width and body terms on it | the drain lowers the barrier less once the channel holds charge |

## Single curves

Each form is fitted to one body curve (L 0.13 um) at a time, with the swing, threshold, current factor, mobility,
critical field, Rds, smoothing and drain terms free. The charge form starts from six fixed sets of its Coulomb
terms and keeps the best. Command:

    python benchmarks/model_form/model_form.py curves 1.0,0,0.05 1.0,0,1.2 1.0,0.9,1.2 0.42,0,0.05 0.42,0.9,1.2

| W (um) | Vsb (V) | Vds (V) | shipped, above (%) | below (decade) | charge form, above (%) | below (decade) |
|---|---|---|---|---|---|---|
| 1 | 0 | 0.05 | 1.35 | 0.0149 | 0.03 | 0.0006 |
| 1 | 0 | 1.2 | 3.17 | 0.0224 | 0.21 | 0.0089 |
| 1 | 0.9 | 1.2 | 5.83 | 0.0423 | 0.92 | 0.0081 |
| 0.42 | 0 | 0.05 | 1.62 | 0.0098 | 0.04 | 0.0004 |
| 0.42 | 0.9 | 1.2 | 3.68 | 0.0319 | 0.51 | 0.0043 |

The charge form takes the shape of every curve to within 1%, where the shipped form misses by up to 5.8% on the
curve that the cells' stacks see (Vsb 0.9 V, Vds 1.2 V).

## Every curve at the cells' length

Each form is then fitted to every fit point at L 0.13 um (transfer, width, body and output sweeps, Vsb up to
1.2 V), with every scalar free but the length terms, and judged on the held-out points of the cells' range
(the width 0.84 um, Vsb 0.45 V and the drain bands, |Vds| up to 1.2 V and |Vsb| up to 0.9 V). Command:

    python benchmarks/model_form/model_form.py --evaluations 3000 cells --form shipped
    python benchmarks/model_form/model_form.py --evaluations 3000 cells --form charge

| form | evaluations | fit points, above (%) | below (decade) | held-out cells' points, above (%) | below (decade) |
|---|---|---|---|---|---|
| shipped | 1030 | 16.01 | 0.0917 | 12.18 | 0.0875 |
| charge | 3000 | 15.77 | 0.0755 | 11.25 | 0.0747 |
| shaped | 3000 | 14.02 | 0.0649 | 9.48 | 0.0632 |
| field | 3000 | 14.10 | 0.0686 | 9.95 | 0.0640 |

The shaped form is the charge form with the Coulomb strength and the critical field each scaled by
(1 + body term + drain term + width term) and the charge term of the drain by (1 + body term), the body terms
on the depletion of the body term and the drain terms on 1 - exp(-Vds / 0.3 V). It ran from the charge form's
fitted values (`cells --form shaped --start charge.json --save shaped.json`, with `charge.json` from the run
below). The field form is the shaped form with the theta terms replaced by a mobility that falls as
(mue (bulk + eta Q))^themu with the effective field of the depletion and inversion charges, as surface-potential
models take it, so that source-bulk bias changes how the mobility follows the inversion charge. It ran from the
shaped form's values (`cells --form field --start shaped.json`) and gains nothing.

Fitted together, the charge form gains little. Its worst points lie in the body sweep at Vds 1.2 V just above
threshold, and at the narrowest width at Vds 0.05 and 0.3 V. The parameters that each single curve wants differ
with width and with source-bulk bias in ways that the width, body and drain terms do not follow.

## Shared shape, terms of each curve

To find which terms must follow width and source-bulk bias, the charge form is fitted to all 84 body curves at
once (seven widths, Vsb 0 to 1.2 V, Vds 0.05 and 1.2 V). Each curve has its own threshold shift, swing factor
and current-factor scale, the width and body terms are held at zero, and the mobility, velocity-saturation,
Coulomb and drain terms are shared, or taken curve by curve where the table says. Commands:

    python benchmarks/model_form/model_form.py --evaluations 3000 cells --form charge --save charge.json
    python benchmarks/model_form/model_form.py --evaluations 800 shape --start charge.json
    python benchmarks/model_form/model_form.py --evaluations 800 shape --start charge.json --extra coulomb ec dcharge

| terms of each curve | curves | evaluations | above (%) | below (decade) | worst curve above (W, Vsb, Vds) |
|---|---|---|---|---|---|
| Vth, n, current factor | 84 | 114 | 6.55 | 0.0326 | 1.12, 1.2, 1.2 |
| Vth, n, current factor, coulomb, ec, dcharge | 84 | 800 | 2.53 | 0.0279 | 1.12, 1.2, 1.2 |

A threshold, swing and current factor of its own for every curve still leave 6.55% at Vsb 1.2 V and Vds
1.2 V. The curve's error there is a narrow S about its threshold, the model's current rising too early and
then too late. Only when the Coulomb term, the critical field and the charge term of the drain also go curve
by curve does the worst error fall to 2.5%. So the shape of the current near threshold, and not only its
threshold, swing and size, has to follow source-bulk bias and drain bias.

## What the model took from this

`model.py` and the Verilog-A module now carry the charge form without the shaped, field and split variants,
with a drain term that saturates as 1 / (1 + Vds / v1) in place of the exponential, and with the cells' length
terms of the README: a second-order polynomial in width, body depletion and drain bias on the threshold and
on the logarithms of n, the current factor, the Coulomb strength, the critical field and the smoothing
exponent, and a value of its own at the cells' length for sixteen scalars. They take the place of the curve by
curve terms above. The devices bench gives the figures of the README on that model.

The rows named shipped in the tables above were measured on the model that this report started from, Eq. (5)
with the terms of its time, before the charge form went in (commit e464d87, where the form was named `paper`). The benchmark's `shipped` form is now the model in
`model.py`, so rerunning those rows measures the new model, whose cells' length terms the `cells` fit leaves
at their start of zero.

## Not yet done

The charge, shaped and field fits above end at their count of 3000 evaluations, about 65 Jacobians for some
45 scalars, so they are not converged, and forms should be compared at a larger count. The split form has not
been run on this tree's build.
