# caswing report

This sample was cut from `build/report/index.md` by `reports/make_sample.py` after `caswing run` on the shipped plan. The tables of the other devices, corners, widths and body biases, the fit tables of the other devices and corners, the other plots and `findings.csv` are left out.

Run: plan `default` (default.toml, sha256 c2833227574b), commit 76af52adac37 with uncommitted changes, 2026-12-21 19:23 UTC.

## Devices and sweeps

| device | corner | section | temperature (C) | supply (V) |
|---|---|---|---|---|
| sg13_lv_nmos | tt | mos_tt | 25 | 1.2 |
| sg13_lv_pmos | tt | mos_tt | 25 | 1.2 |
| sg13_lv_nmos | ff | mos_ff | -40 | 1.32 |
| sg13_lv_pmos | ff | mos_ff | -40 | 1.32 |
| sg13_lv_nmos | ss | mos_ss | 125 | 1.08 |
| sg13_lv_pmos | ss | mos_ss | 125 | 1.08 |

| sweep | gate | drain | lengths | widths | body bias | held out |
|---|---|---|---|---|---|---|
| transfer | 0 to 1.5 V in 5 mV steps | 0.05, 0.3, 0.6, 0.9, 1.2, 1.5 V | 0.13, 0.18, 0.28, 0.5, 1, 2, 5, 10 um | 1 um | 0 V | lengths 0.15, 0.22, 0.35, 0.7, 1.4, 3, 7 um |
| width | 0 to 1.5 V in 5 mV steps | 0.05, 0.3, 0.6, 0.9, 1.2, 1.5 V | 0.13 um | 0.42, 0.55, 0.74, 1, 1.12 um | 0 V | widths 0.84 um |
| body | 0 to 1.5 V in 5 mV steps | 0.05, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2 V | 0.13 um | 0.42, 0.55, 0.72, 0.74, 0.84, 1, 1.12 um | 0, 0.3, 0.6, 0.9, 1.2 V | body bias 0.45 V, and the held-out widths at every body bias |
| cells | 0 to 1.5 V in 5 mV steps | 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3 V | 0.13 um | 12 transistor lines of the cells, fingers of 0.42, 0.55, 0.72, 0.74, 0.84, 1, 1.12 um | 0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9 V | the whole sweep |
| knots | 0 to 1.5 V in 5 mV steps | 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45 V | lengths as transfer | 1 um | 0 V | the whole sweep |
| insets | 0 to 1.5 V in 5 mV steps | 0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5 V | 0.1326, 0.1765, 0.1836, 0.2745, 0.2856, 0.4902, 0.51, 0.9804, 1.02, 1.9608, 2.04, 4.902, 5.1, 9.8039 um, each inset by a factor of 1.02 from a knot | 1 um | 0 V | the whole sweep |
| output | 0.3 to 1.5 V in 0.1 V steps | 0 to 1.5 V in 10 mV steps | as transfer | 1 um | 0 V | lengths as transfer |
| constant current | 0.6 to 1.5 V in 0.1 V steps | a forced current, at most 50 mV | 1, 2, 5, 10 um | 1 um | 0 V | none |
| capacitance | 0 to 1.5 V in 20 mV steps | 0, 0.3, 0.6, 1.2 V | 0.13, 0.18, 0.28, 0.5, 1, 2, 5, 10 um at W 1 um, and the widths at L 0.13 um | 0.42, 0.55, 0.72, 0.74, 0.84, 1, 1.12 um | 0 V | lengths 0.15, 0.22 um, widths 0.84 um |

Drain biases from 0.2 to 0.4 V and 0.8 to 1 V, ends included, are held out of every fit, and each sweep file marks them with its held-out lengths, widths and body biases. The sign-off corners run every sweep. The transfer and width sweeps run again at 25 C at every corner for the corner-order check. PMOS values are magnitudes, and the body bias is the source-bulk bias.

## Findings

The findings are in `findings.csv`, one a row with device, corner, temperature, length, width, bias, the rule, the values that broke it and the finding's value in the measure of its kind. Corner-order findings on currents give one row to each run of gate voltages that is out of order, with the worst point. The summary below groups them by device, corner with its temperature, and rule. Each group gives the lengths, widths and biases that its findings span, their count, and the largest value with its place.

| finding | rule | count | groups |
|---|---|---|---|
| corner order | At the order temperature and one length, width and bias, the constant-current thresholds rise from ff through tt to ss, and the currents at one gate voltage above 10 pA fall. | 17 | 2 |
| swing not monotone | Along the length series at one drain bias, n does not rise and fall again, or fall and rise again, by more than 0.02. | 7 | 2 |
| method spread | The five thresholds of one curve spread by no more than 100 mV. | 242 | 7 |
| series resistance | Source plus drain resistance and dL from the common intersection of the lines of drain voltage against mask length at constant drain current (the constant-current paper, sections 2 and 4), per device and corner. A regression more than 20% from PSP's own Rs + Rd misses it and gives no series resistance. | 6 | 6 |
| model misses | In each device range (device, corner, length interval and region), the model's drain current on held-out points lies within 5% of PSP's above threshold and within 0.05 decades of it below threshold. | 33 | 12 |
| extrapolated | Results lie inside the kit's characterised range of -40 C to 125 C. | 0 | 0 |

#### Corner order, 17 findings in 2 groups

| device | corner | temperature (C) | L (um) | W (um) | bias | count | largest fall (%) | at |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | ff, tt, ss | 25 | 0.13 to 0.28 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 V, Vg 1.34 to 1.5 V | 11 | 2.55 | L 0.13 um, W 1.12 um, Vd 0.05 V, Vsb 0 V, Vg 1.34 to 1.5 V |
| sg13_lv_pmos | ff, tt, ss | 25 | 1.4 to 10 | 1 | Vd 0.05 V, Vsb 0 V, Vg 1.385 to 1.5 V | 6 | 1.31 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V, Vg 1.385 to 1.5 V |

#### Swing not monotone, 7 findings in 2 groups

| device | corner | temperature (C) | L (um) | W (um) | bias | count | largest excursion of n | at |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | ss | 125 | 0.13 to 10 | 1 | Vd 1.2 to 1.5 V, Vsb 0 V | 2 | 0.0238 | L 0.13, 0.7, 10 um, W 1 um, Vd 1.5 V, Vsb 0 V |
| sg13_lv_pmos | ss | 125 | 0.13 to 10 | 1 | Vd 0.3 to 1.5 V, Vsb 0 V | 5 | 0.0875 | L 0.13, 0.7, 10 um, W 1 um, Vd 1.2 V, Vsb 0 V |

#### Method spread, 242 findings in 7 groups

| device | corner | temperature (C) | L (um) | W (um) | bias | count | largest spread (mV) | at |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | 0.13 to 10 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 to 1.2 V | 63 | 186.3 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_nmos | ff | -40 | 0.13 to 10 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 to 1.2 V | 63 | 249.6 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_pmos | ff | -40 | 0.13 | 0.42 to 0.55 | Vd 0.05 V, Vsb 0 V | 4 | 104.7 | L 0.13 um, W 0.42 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_nmos | ss | 125 | 0.13 to 10 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 to 1.2 V | 63 | 150.6 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_nmos | ff | 25 | 0.13 to 10 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 V | 21 | 223.2 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_pmos | ff | 25 | 0.13 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 V | 7 | 112.4 | L 0.13 um, W 0.42 um, Vd 0.05 V, Vsb 0 V |
| sg13_lv_nmos | ss | 25 | 0.13 to 10 | 0.42 to 1.12 | Vd 0.05 V, Vsb 0 V | 21 | 169.7 | L 10 um, W 1 um, Vd 0.05 V, Vsb 0 V |

#### Series resistance, 6 findings

| device | corner | temperature (C) | L (um) | W (um) | bias | measured |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | 1, 2, 5, 10 | 1 | forced Id 0.724 to 2.01 uA, Vd 5.3 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at -259.4 ohm and dL -0.1624 um, spread 8.9 nm, against PSP's own Rs + Rd 176.9 ohm, the mean of 171.7 to 182.9 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_nmos_rsw1 at 0, -246.7% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.1 ohm (within 5% of 200 ohm); lines at Vg 0.6 V off the intersection; PSP's vth is 57.2 mV higher at 1 um than at 10 um, which the method takes as constant |
| sg13_lv_pmos | tt | 25 | 1, 2, 5, 10 | 1 | forced Id 0.123 to 0.481 uA, Vd 4.8 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at 1431.4 ohm and dL 0.1389 um, spread 13.7 nm, against PSP's own Rs + Rd 789.5 ohm, the mean of 705.8 to 887.0 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_pmos_rsw1 at 0, +81.3% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.3 ohm (within 5% of 200 ohm); lines at Vg 0.6, 0.7 V off the intersection; PSP's vth is 11.9 mV higher at 1 um than at 10 um, which the method takes as constant |
| sg13_lv_nmos | ff | -40 | 1, 2, 5, 10 | 1 | forced Id 1.13 to 2.87 uA, Vd 5.5 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at -94.1 ohm and dL -0.1589 um, spread 6.6 nm, against PSP's own Rs + Rd 195.4 ohm, the mean of 188.9 to 202.6 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_nmos_rsw1 at 0, -148.1% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.2 ohm (within 5% of 200 ohm); PSP's vth is 43.5 mV higher at 1 um than at 10 um, which the method takes as constant |
| sg13_lv_pmos | ff | -40 | 1, 2, 5, 10 | 1 | forced Id 0.176 to 0.573 uA, Vd 4.9 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at 922.4 ohm and dL 0.1177 um, spread 10.3 nm, against PSP's own Rs + Rd 462.7 ohm, the mean of 414.7 to 519.3 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_pmos_rsw1 at 0, +99.4% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.3 ohm (within 5% of 200 ohm); lines at Vg 0.6, 0.7 V off the intersection; PSP's vth is 13.4 mV higher at 1 um than at 10 um, which the method takes as constant |
| sg13_lv_nmos | ss | 125 | 1, 2, 5, 10 | 1 | forced Id 0.433 to 1.24 uA, Vd 5.2 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at -628.7 ohm and dL -0.1844 um, spread 16.9 nm, against PSP's own Rs + Rd 187.0 ohm, the mean of 181.5 to 193.6 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_nmos_rsw1 at 0, -436.2% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.0 ohm (within 5% of 200 ohm); lines at Vg 0.6 V off the intersection; PSP's vth is 73.7 mV higher at 1 um than at 10 um, which the method takes as constant |
| sg13_lv_pmos | ss | 125 | 1, 2, 5, 10 | 1 | forced Id 0.0923 to 0.376 uA, Vd 4.7 to 50.0 mV | the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V meet at 1955.3 ohm and dL 0.1573 um, spread 14.3 nm, against PSP's own Rs + Rd 1066.2 ohm, the mean of 952.4 to 1196.8 ohm over the gate voltages used at L 1 and 10 um, from the drop in Vd/Id with sg13g2_lv_pmos_rsw1 at 0, +83.4% from it and outside 20%; 100 ohm added at source and drain moves the regression by 200.2 ohm (within 5% of 200 ohm); lines at Vg 0.6, 0.7 V off the intersection; PSP's vth is 10.8 mV higher at 1 um than at 10 um, which the method takes as constant |

#### Model misses, 33 findings in 12 groups

| device | corner | temperature (C) | region | L (um) | W (um) | bias | count | largest worst error | at |
|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | above | 0.13 to 0.5 | 1 | Vgs 0.26 to 1.5 V, Vds 0.17 to 1.45 V, Vsb 0 V | 3 | 8.1807% | L 0.13 to 0.18 um, W 1 um, Vgs 0.405 V, Vds 1.45 V, Vsb 0 V |
| sg13_lv_nmos | tt | 25 | below | 0.13 to 0.18 | 1 | Vgs 0 V, Vds 1.5 V, Vsb 0 V | 1 | 0.0519 dec | L 0.13 to 0.18 um, W 1 um, Vgs 0 V, Vds 1.5 V, Vsb 0 V |
| sg13_lv_pmos | tt | 25 | above | 0.13 to 0.18 | 1 | Vgs 1.5 V, Vds 0.01 V, Vsb 0 V | 1 | 22.0224% | L 0.13 to 0.18 um, W 1 um, Vgs 1.5 V, Vds 0.01 V, Vsb 0 V |
| sg13_lv_pmos | tt | 25 | below | 0.13 to 0.18 | 1 | Vgs 0.03 V, Vds 1.5 V, Vsb 0 V | 1 | 0.0557 dec | L 0.13 to 0.18 um, W 1 um, Vgs 0.03 V, Vds 1.5 V, Vsb 0 V |
| sg13_lv_nmos | ff | -40 | above | 0.13 to 10 | 1 | Vgs 0.225 to 1.5 V, Vds 0.01 to 1.5 V, Vsb 0 V | 5 | 7.9265% | L 0.13 to 0.18 um, W 1 um, Vgs 0.385 V, Vds 1.35 V, Vsb 0 V |
| sg13_lv_nmos | ff | -40 | below | 0.13 to 10 | 1 | Vgs 0 to 0.06 V, Vds 0.05 to 0.3 V, Vsb 0 V | 4 | 0.0659 dec | L 5 to 10 um, W 1 um, Vgs 0 V, Vds 0.3 V, Vsb 0 V |
| sg13_lv_pmos | ff | -40 | above | 0.13 to 1 | 1 | Vgs 0.435 to 0.51 V, Vds 0.05 to 0.1 V, Vsb 0 V | 4 | 9.0506% | L 0.18 to 0.28 um, W 1 um, Vgs 0.48 V, Vds 0.05 V, Vsb 0 V |
| sg13_lv_pmos | ff | -40 | below | 0.13 to 10 | 1 | Vgs 0.065 to 0.19 V, Vds 0.05 to 1.5 V, Vsb 0 V | 7 | 0.0906 dec | L 0.18 to 0.28 um, W 1 um, Vgs 0.065 V, Vds 0.45 V, Vsb 0 V |
| sg13_lv_nmos | ss | 125 | above | 0.13 to 0.5 | 1 | Vgs 0.22 to 0.365 V, Vds 1.2 to 1.5 V, Vsb 0 V | 3 | 8.6963% | L 0.13 to 0.18 um, W 1 um, Vgs 0.29 V, Vds 1.5 V, Vsb 0 V |
| sg13_lv_nmos | ss | 125 | below | 0.13 to 0.28 | 1 | Vgs 0 V, Vds 0.15 to 1.5 V, Vsb 0 V | 2 | 0.0596 dec | L 0.18 to 0.28 um, W 1 um, Vgs 0 V, Vds 1.5 V, Vsb 0 V |
| sg13_lv_pmos | ss | 125 | above | 0.13 to 0.18 | 1 | Vgs 0.365 V, Vds 1.5 V, Vsb 0 V | 1 | 25.2047% | L 0.13 to 0.18 um, W 1 um, Vgs 0.365 V, Vds 1.5 V, Vsb 0 V |
| sg13_lv_pmos | ss | 125 | below | 0.13 to 0.18 | 1 | Vgs 0.11 V, Vds 1.5 V, Vsb 0 V | 1 | 0.1423 dec | L 0.13 to 0.18 um, W 1 um, Vgs 0.11 V, Vds 1.5 V, Vsb 0 V |

## Section order

The `sections` bench compares the fast, typical and slow sections at 25 C on the reference device (L 0.13 um, W 1 um). Thresholds must rise from ff to ss and the on-current must fall. Equal values are in order.

| device | quantity | ff | tt | ss | in order |
|---|---|---|---|---|---|
| sg13_lv_nmos | constant-current threshold at Vd 0.05 V | 392.5 mV | 453.2 mV | 514.3 mV | yes |
| sg13_lv_nmos | constant-current threshold at Vd 0.3 V | 359.8 mV | 420.7 mV | 485.2 mV | yes |
| sg13_lv_nmos | constant-current threshold at Vd 0.6 V | 340.3 mV | 401.1 mV | 466.8 mV | yes |
| sg13_lv_nmos | constant-current threshold at Vd 0.9 V | 327.6 mV | 388.3 mV | 454.9 mV | yes |
| sg13_lv_nmos | constant-current threshold at Vd 1.2 V | 318.6 mV | 379.2 mV | 446.3 mV | yes |
| sg13_lv_nmos | constant-current threshold at Vd 1.5 V | 311.6 mV | 372.2 mV | 439.8 mV | yes |
| sg13_lv_nmos | on-current at Vg = Vd = 1.2 V | 493.69 uA | 401.14 uA | 317.46 uA | yes |
| sg13_lv_pmos | constant-current threshold at Vd 0.05 V | 379.5 mV | 450.7 mV | 526.5 mV | yes |
| sg13_lv_pmos | constant-current threshold at Vd 0.3 V | 349.5 mV | 421.4 mV | 498.0 mV | yes |
| sg13_lv_pmos | constant-current threshold at Vd 0.6 V | 336.0 mV | 407.8 mV | 484.2 mV | yes |
| sg13_lv_pmos | constant-current threshold at Vd 0.9 V | 323.7 mV | 395.3 mV | 471.7 mV | yes |
| sg13_lv_pmos | constant-current threshold at Vd 1.2 V | 311.9 mV | 383.4 mV | 459.7 mV | yes |
| sg13_lv_pmos | constant-current threshold at Vd 1.5 V | 300.3 mV | 371.8 mV | 448.0 mV | yes |
| sg13_lv_pmos | on-current at Vg = Vd = 1.2 V | 272.37 uA | 211.70 uA | 170.65 uA | yes |

`order_faults` = 0

## Series resistance

Each device of L 1, 2, 5, 10 um and W 1 um carries a forced drain current, the same for every length at one gate voltage. The current at each gate voltage is what the longest device draws at Vd = 50 mV, so every drain stays at or below that bias in the linear region. At each gate voltage a least-squares line of drain voltage against mask length is drawn, and the lines, each divided by its current, meet at L = dL with Rs + Rd as their common value (the constant-current paper, sections 2 and 4). The common point is the least-squares solution over the lines in use. A line whose correlation coefficient is under 0.999 is not used. The lines in use are the longest run of neighbouring gate voltages, 3 or more, whose lines all pass within 10 nm of their common point, and the closer run where two are equally long. Without such a run there is no common point. A second run with 100 ohm added in series at source and at drain is regressed on the same gate voltages, and it must move the common value by 200 ohm within 5%.

| device | corner | temperature (C) | dL (um) | common value (ohm) | gate voltages used (V) | spread (nm) | with 100 ohm added (ohm) | shift (ohm) | forced Id (uA) | Vd reached (mV) | PSP vth shift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | -0.1624 | -259.4 | 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 8.9 | -59.4 | 200.1 | 0.724 to 2.011 | 5.30 to 50.00 | 57.2 |
| sg13_lv_pmos | tt | 25 | 0.1389 | 1431.4 | 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 13.7 | 1631.7 | 200.3 | 0.123 to 0.481 | 4.79 to 50.00 | 11.9 |
| sg13_lv_nmos | ff | -40 | -0.1589 | -94.1 | 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 6.6 | 106.1 | 200.2 | 1.130 to 2.868 | 5.50 to 50.00 | 43.5 |
| sg13_lv_pmos | ff | -40 | 0.1177 | 922.4 | 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 10.3 | 1122.7 | 200.3 | 0.176 to 0.573 | 4.88 to 50.00 | 13.4 |
| sg13_lv_nmos | ss | 125 | -0.1844 | -628.7 | 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 16.9 | -428.8 | 200.0 | 0.433 to 1.239 | 5.18 to 50.00 | 73.7 |
| sg13_lv_pmos | ss | 125 | 0.1573 | 1955.3 | 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 | 14.3 | 2155.6 | 200.2 | 0.092 to 0.376 | 4.70 to 50.00 | 10.8 |

The PSP vth shift is PSP's `vth` at 1 um less that at 10 um, at Vg 1.5 V. The method takes the threshold as the same at every length, so a shift of tens of millivolts bends the lines apart and can put the common point at a negative resistance. The lines of each run are in `series.csv`.

PSP's own Rs + Rd comes from a second simulation. The devices of L 1 and 10 um and W 1 um are held at Vd = 50 mV over the same gate voltages, once as the section has them and once with the section's `rsw1` multiplier set to 0 on a `.param` line after the `.lib` line. The drop in Vd/Id from the first to the second is PSP's own Rs + Rd. Its figure is the mean over the gate voltages that the regression used, at both lengths, or over every gate voltage where the regression has no common point, and the table gives the lowest and highest of the values it is taken over. The error is the common value less PSP's own, over PSP's own. A regression more than 20% from PSP's own misses it, and then gives no series resistance.

| device | corner | temperature (C) | common value (ohm) | dL (um) | multiplier | PSP's own Rs + Rd (ohm) | lowest to highest (ohm) | error | series resistance |
|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | -259.4 | -0.1624 | `sg13g2_lv_nmos_rsw1` = 0.72 | 176.9 | 171.7 to 182.9 | -246.7% | none, misses PSP's own by more than 20% |
| sg13_lv_pmos | tt | 25 | 1431.4 | 0.1389 | `sg13g2_lv_pmos_rsw1` = 0.772 | 789.5 | 705.8 to 887.0 | +81.3% | none, misses PSP's own by more than 20% |
| sg13_lv_nmos | ff | -40 | -94.1 | -0.1589 | `sg13g2_lv_nmos_rsw1` = 0.9 | 195.4 | 188.9 to 202.6 | -148.1% | none, misses PSP's own by more than 20% |
| sg13_lv_pmos | ff | -40 | 922.4 | 0.1177 | `sg13g2_lv_pmos_rsw1` = 0.5 | 462.7 | 414.7 to 519.3 | +99.4% | none, misses PSP's own by more than 20% |
| sg13_lv_nmos | ss | 125 | -628.7 | -0.1844 | `sg13g2_lv_nmos_rsw1` = 0.656 | 187.0 | 181.5 to 193.6 | -436.2% | none, misses PSP's own by more than 20% |
| sg13_lv_pmos | ss | 125 | 1955.3 | 0.1573 | `sg13g2_lv_pmos_rsw1` = 0.9365 | 1066.2 | 952.4 to 1196.8 | +83.4% | none, misses PSP's own by more than 20% |

#### Lines of sg13_lv_nmos, tt, 25 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.7239 | 4.9163 | 0.7170 | 0.999954 | -21.7 | off the intersection | 184.5 and 183.6 |
| 0.7 | 0.9288 | 4.9331 | 0.5803 | 0.999975 | -4.1 | used | 182.9 and 182.0 |
| 0.8 | 1.1211 | 4.9434 | 0.4973 | 0.999985 | 2.9 | used | 181.3 and 180.5 |
| 0.9 | 1.2978 | 4.9502 | 0.4438 | 0.999991 | 4.7 | used | 179.8 and 179.1 |
| 1 | 1.4576 | 4.9548 | 0.4072 | 0.999994 | 3.9 | used | 178.3 and 177.7 |
| 1.1 | 1.6002 | 4.9582 | 0.3806 | 0.999996 | 1.9 | used | 176.9 and 176.4 |
| 1.2 | 1.7260 | 4.9608 | 0.3597 | 0.999997 | -0.4 | used | 175.6 and 175.2 |
| 1.3 | 1.8358 | 4.9629 | 0.3416 | 0.999997 | -2.4 | used | 174.2 and 174.1 |
| 1.4 | 1.9305 | 4.9649 | 0.3241 | 0.999998 | -3.8 | used | 172.9 and 173.1 |
| 1.5 | 2.0111 | 4.9667 | 0.3057 | 0.999998 | -4.2 | used | 171.7 and 172.2 |

#### Lines of sg13_lv_pmos, tt, 25 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.1228 | 5.0382 | -0.8247 | 0.999394 | 59.6 | off the intersection | 955.3 and 951.3 |
| 0.7 | 0.1772 | 5.0242 | -0.5533 | 0.999699 | 21.7 | off the intersection | 920.3 and 916.3 |
| 0.8 | 0.2288 | 5.0156 | -0.3918 | 0.999827 | 4.5 | used | 887.0 and 883.1 |
| 0.9 | 0.2765 | 5.0098 | -0.2856 | 0.999890 | -3.0 | used | 855.7 and 852.0 |
| 1 | 0.3199 | 5.0056 | -0.2111 | 0.999925 | -5.3 | used | 826.5 and 823.0 |
| 1.1 | 0.3592 | 5.0025 | -0.1569 | 0.999946 | -4.8 | used | 799.2 and 796.1 |
| 1.2 | 0.3946 | 5.0002 | -0.1166 | 0.999959 | -2.7 | used | 773.8 and 771.0 |
| 1.3 | 0.4266 | 4.9985 | -0.0864 | 0.999968 | 0.5 | used | 750.1 and 747.7 |
| 1.4 | 0.4553 | 4.9972 | -0.0638 | 0.999974 | 4.2 | used | 728.0 and 726.0 |
| 1.5 | 0.4813 | 4.9963 | -0.0472 | 0.999978 | 8.4 | used | 707.3 and 705.8 |

#### Lines of sg13_lv_nmos, ff, -40 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 1.1301 | 4.9141 | 0.6878 | 0.999905 | -2.7 | used | 202.6 and 201.9 |
| 0.7 | 1.4490 | 4.9244 | 0.6315 | 0.999950 | 2.9 | used | 200.9 and 200.2 |
| 0.8 | 1.7379 | 4.9304 | 0.6013 | 0.999971 | 3.8 | used | 199.2 and 198.6 |
| 0.9 | 1.9924 | 4.9342 | 0.5842 | 0.999982 | 2.5 | used | 197.6 and 197.0 |
| 1 | 2.2122 | 4.9367 | 0.5736 | 0.999989 | 0.5 | used | 196.0 and 195.6 |
| 1.1 | 2.3988 | 4.9386 | 0.5653 | 0.999992 | -1.3 | used | 194.5 and 194.2 |
| 1.2 | 2.5548 | 4.9402 | 0.5569 | 0.999994 | -2.5 | used | 193.0 and 193.0 |
| 1.3 | 2.6831 | 4.9417 | 0.5467 | 0.999996 | -2.8 | used | 191.6 and 191.9 |
| 1.4 | 2.7867 | 4.9433 | 0.5332 | 0.999996 | -2.0 | used | 190.3 and 190.9 |
| 1.5 | 2.8682 | 4.9451 | 0.5154 | 0.999996 | 0.1 | used | 188.9 and 190.2 |

#### Lines of sg13_lv_pmos, ff, -40 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.1757 | 5.0270 | -0.6754 | 0.999491 | 48.9 | off the intersection | 559.8 and 556.8 |
| 0.7 | 0.2435 | 5.0168 | -0.4538 | 0.999746 | 17.5 | off the intersection | 538.9 and 536.0 |
| 0.8 | 0.3050 | 5.0110 | -0.3268 | 0.999853 | 3.6 | used | 519.3 and 516.6 |
| 0.9 | 0.3597 | 5.0074 | -0.2464 | 0.999906 | -2.2 | used | 501.0 and 498.5 |
| 1 | 0.4079 | 5.0049 | -0.1925 | 0.999936 | -4.1 | used | 484.0 and 481.8 |
| 1.1 | 0.4501 | 5.0033 | -0.1551 | 0.999953 | -3.7 | used | 468.2 and 466.3 |
| 1.2 | 0.4872 | 5.0022 | -0.1289 | 0.999964 | -2.1 | used | 453.6 and 451.9 |
| 1.3 | 0.5196 | 5.0016 | -0.1108 | 0.999972 | 0.3 | used | 439.9 and 438.6 |
| 1.4 | 0.5481 | 5.0012 | -0.0987 | 0.999976 | 3.1 | used | 427.1 and 426.2 |
| 1.5 | 0.5730 | 5.0011 | -0.0914 | 0.999980 | 6.2 | used | 415.2 and 414.7 |

#### Lines of sg13_lv_nmos, ss, 125 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.4334 | 4.9160 | 0.7834 | 0.999989 | -30.4 | off the intersection | 195.3 and 194.2 |
| 0.7 | 0.5450 | 4.9356 | 0.6013 | 0.999994 | -6.8 | used | 193.6 and 192.5 |
| 0.8 | 0.6531 | 4.9483 | 0.4835 | 0.999996 | 3.7 | used | 192.0 and 190.9 |
| 0.9 | 0.7563 | 4.9570 | 0.4027 | 0.999997 | 7.3 | used | 190.3 and 189.3 |
| 1 | 0.8536 | 4.9632 | 0.3445 | 0.999998 | 6.9 | used | 188.7 and 187.8 |
| 1.1 | 0.9444 | 4.9679 | 0.3007 | 0.999999 | 4.4 | used | 187.2 and 186.4 |
| 1.2 | 1.0283 | 4.9716 | 0.2662 | 0.999999 | 0.8 | used | 185.7 and 185.0 |
| 1.3 | 1.1054 | 4.9745 | 0.2375 | 0.999999 | -3.0 | used | 184.3 and 183.8 |
| 1.4 | 1.1755 | 4.9771 | 0.2120 | 0.999999 | -6.7 | used | 182.9 and 182.7 |
| 1.5 | 1.2388 | 4.9794 | 0.1877 | 0.999999 | -9.7 | used | 181.5 and 181.7 |

#### Lines of sg13_lv_pmos, ss, 125 C

| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | PSP's own Rs + Rd at 1 and 10 um (ohm) |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.0923 | 5.0468 | -0.8828 | 0.999472 | 53.4 | off the intersection | 1285.5 and 1281.0 |
| 0.7 | 0.1309 | 5.0336 | -0.6395 | 0.999715 | 20.6 | off the intersection | 1240.5 and 1235.8 |
| 0.8 | 0.1688 | 5.0248 | -0.4832 | 0.999828 | 4.5 | used | 1196.8 and 1192.1 |
| 0.9 | 0.2049 | 5.0184 | -0.3744 | 0.999887 | -2.8 | used | 1155.2 and 1150.7 |
| 1 | 0.2389 | 5.0135 | -0.2945 | 0.999921 | -5.4 | used | 1116.1 and 1111.8 |
| 1.1 | 0.2707 | 5.0097 | -0.2337 | 0.999942 | -5.0 | used | 1079.5 and 1075.5 |
| 1.2 | 0.3001 | 5.0067 | -0.1863 | 0.999955 | -2.9 | used | 1045.3 and 1041.5 |
| 1.3 | 0.3275 | 5.0043 | -0.1489 | 0.999965 | 0.4 | used | 1013.2 and 1009.8 |
| 1.4 | 0.3528 | 5.0023 | -0.1192 | 0.999971 | 4.4 | used | 983.3 and 980.1 |
| 1.5 | 0.3763 | 5.0008 | -0.0955 | 0.999976 | 8.9 | used | 955.1 and 952.4 |

The plot draws every line of the plain run as resistance against mask length, made by the run named above.

![series lines](series_lines.png)

## Capacitance

PSP's operating-point capacitances of the reference device (L 0.13 um, W 1 um) at |Vg| = 1.2 V, in fF. `cgg` leaves the overlaps out, and `cgsol` and `cgdol` are the gate-source and gate-drain overlaps. PSP gives no value for the gate-bulk overlap, which an AC run of the PMOS shows as 0.2% of its gate capacitance. Drain biases held out of the fit are marked with an asterisk. The charge fit will use these sweeps.

| device | corner | temperature (C) | Vd (V) | cgg | cgs | cgd | cgsol | cgdol |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 25 | 0 | 0.7108 | 0.3530 | 0.3530 | 0.6460 | 0.6460 |
| sg13_lv_nmos | tt | 25 | 0.3* | 0.6665 | 0.4845 | 0.1745 | 0.6460 | 0.6412 |
| sg13_lv_nmos | tt | 25 | 0.6 | 0.6106 | 0.5340 | 0.0656 | 0.6460 | 0.6337 |
| sg13_lv_nmos | tt | 25 | 1.2 | 0.5678 | 0.5333 | 0.0207 | 0.6460 | 0.6068 |
| sg13_lv_pmos | tt | 25 | 0 | 0.5837 | 0.2832 | 0.2832 | 0.5280 | 0.5280 |
| sg13_lv_pmos | tt | 25 | 0.3* | 0.5601 | 0.3852 | 0.1521 | 0.5280 | 0.5230 |
| sg13_lv_pmos | tt | 25 | 0.6 | 0.5037 | 0.4191 | 0.0520 | 0.5280 | 0.5146 |
| sg13_lv_pmos | tt | 25 | 1.2 | 0.4472 | 0.4034 | -0.0003 | 0.5280 | 0.4811 |
| sg13_lv_nmos | ff | -40 | 0 | 0.7510 | 0.3731 | 0.3731 | 0.6680 | 0.6680 |
| sg13_lv_nmos | ff | -40 | 0.3* | 0.7084 | 0.4958 | 0.2050 | 0.6680 | 0.6640 |
| sg13_lv_nmos | ff | -40 | 0.6 | 0.6438 | 0.5453 | 0.0867 | 0.6680 | 0.6570 |
| sg13_lv_nmos | ff | -40 | 1.2 | 0.5842 | 0.5404 | 0.0281 | 0.6680 | 0.6276 |
| sg13_lv_pmos | ff | -40 | 0 | 0.6119 | 0.2965 | 0.2965 | 0.5491 | 0.5491 |
| sg13_lv_pmos | ff | -40 | 0.3* | 0.5894 | 0.4007 | 0.1643 | 0.5491 | 0.5450 |
| sg13_lv_pmos | ff | -40 | 0.6 | 0.5313 | 0.4379 | 0.0590 | 0.5491 | 0.5375 |
| sg13_lv_pmos | ff | -40 | 1.2 | 0.4700 | 0.4221 | 0.0010 | 0.5491 | 0.5012 |
| sg13_lv_nmos | ss | 125 | 0 | 0.6713 | 0.3334 | 0.3334 | 0.6239 | 0.6239 |
| sg13_lv_nmos | ss | 125 | 0.3* | 0.6277 | 0.4674 | 0.1530 | 0.6239 | 0.6184 |
| sg13_lv_nmos | ss | 125 | 0.6 | 0.5793 | 0.5157 | 0.0530 | 0.6239 | 0.6105 |
| sg13_lv_nmos | ss | 125 | 1.2 | 0.5462 | 0.5164 | 0.0166 | 0.6239 | 0.5862 |
| sg13_lv_pmos | ss | 125 | 0 | 0.5557 | 0.2699 | 0.2699 | 0.5066 | 0.5066 |
| sg13_lv_pmos | ss | 125 | 0.3* | 0.5326 | 0.3676 | 0.1436 | 0.5066 | 0.5005 |
| sg13_lv_pmos | ss | 125 | 0.6 | 0.4797 | 0.4007 | 0.0485 | 0.5066 | 0.4914 |
| sg13_lv_pmos | ss | 125 | 1.2 | 0.4276 | 0.3869 | -0.0008 | 0.5066 | 0.4611 |

## Fit of the single-equation model

Each device is fitted at each corner with lmfit on its transfer, width, body and output sweeps, in the two stages of the subthreshold-swing paper, a last pass over the fit curves beyond the first fit length and a pass of the cells' length terms over the fit curves at that length. The fit never sees the held-out lengths, width, body bias, drain-bias bands, cells' sweep or knots' sweeps, and the model is judged on those points alone. Each point is judged on drain current at the drain terminal. At or above the constant-current threshold of its curve the error is |Id,fit / Id,PSP - 1|, with a bound of 5%, and below it the error is |log10(Id,fit / Id,PSP)|, with a bound of 0.05 decades. Points under the 10 pA floor are counted and not judged. The fit record leaves out the CPU time of each fit, so that a refit of the same sweeps writes the same record, and `caswing fit` prints it instead.

Nine terms are not in the subthreshold-swing paper, and each is our own: the saturating drain term (`v1`), the body term (`gamma`, `phi`, `nbody`, `kbody`, `v1body`), the gate term (`ngate`), the width term (`nwidth`, `wvth`, `wbeta`, `dwidth`), the mobility drain share (`mobility_share`), the mobility length term (`theta1l`, `theta2l`), the mobility body term (`theta1body`), the Coulomb term (`coulomb`, `cbulk`) and the charge term (`dcharge`). The current factor, the drain slope of ln n and the logarithm of the drain term's factor at each fit length are our own as well. The knotted drain terms act on the scalars' set alone, and the fit holds their first knot at the value of the second. At the cells' length the model takes our own cells' length terms, a second-order polynomial in 1/W, the body depletion and Vds on the threshold and on the logarithms of n, the current factor, the Coulomb strength, the critical field and the smoothing exponent, the last four first order in Vds, and values of its own for 17 scalars, `theta1_cells`, `theta2_cells`, `ec_cells`, `ld_cells`, `rds_cells`, `smoothing_cells`, `r0_cells`, `r1_cells`, `v1_cells`, `ngate_cells`, `mobility_share_cells`, `theta1body_cells`, `cbulk_cells`, `dcharge_cells`, `dwidth_cells`, `v1body_cells` and `coulomb_cells`. They are fitted on the points at the first fit length alone. Between the first two fit lengths the model blends the logarithms of the currents of that set and of the scalars alone. Each parameter table gives the source of every parameter.

| device | corner | points fitted | worst error above threshold | worst error below threshold | ranges that miss |
|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 23772 | 8.181% at sg13_lv_nmos L 0.15 um W 1 um Vgs 0.405 V Vds 1.45 V Vsb 0 V tt | 0.0519 dec at sg13_lv_nmos L 0.15 um W 1 um Vgs 0 V Vds 1.5 V Vsb 0 V tt | 4 of 14 |
| sg13_lv_pmos | tt | 23702 | 22.022% at sg13_lv_pmos L 0.15 um W 1 um Vgs 1.5 V Vds 0.01 V Vsb 0 V tt | 0.0557 dec at sg13_lv_pmos L 0.1765 um W 1 um Vgs 0.03 V Vds 1.5 V Vsb 0 V tt | 2 of 14 |
| sg13_lv_nmos | ff | 23356 | 7.927% at sg13_lv_nmos L 0.15 um W 1 um Vgs 0.385 V Vds 1.35 V Vsb 0 V ff | 0.0659 dec at sg13_lv_nmos L 7 um W 1 um Vgs 0 V Vds 0.3 V Vsb 0 V ff | 9 of 14 |
| sg13_lv_pmos | ff | 23383 | 9.051% at sg13_lv_pmos L 0.22 um W 1 um Vgs 0.48 V Vds 0.05 V Vsb 0 V ff | 0.0906 dec at sg13_lv_pmos L 0.22 um W 1 um Vgs 0.065 V Vds 0.45 V Vsb 0 V ff | 11 of 14 |
| sg13_lv_nmos | ss | 24106 | 8.696% at sg13_lv_nmos L 0.1765 um W 1 um Vgs 0.29 V Vds 1.5 V Vsb 0 V ss | 0.0596 dec at sg13_lv_nmos L 0.22 um W 1 um Vgs 0 V Vds 1.5 V Vsb 0 V ss | 5 of 14 |
| sg13_lv_pmos | ss | 23468 | 25.205% at sg13_lv_pmos L 0.15 um W 1 um Vgs 0.365 V Vds 1.5 V Vsb 0 V ss | 0.1423 dec at sg13_lv_pmos L 0.15 um W 1 um Vgs 0.11 V Vds 1.5 V Vsb 0 V ss | 2 of 14 |

#### sg13_lv_nmos, tt (mos_tt), 25 C

The fit took 23772 points on its grid, and every pass ended on its tolerance after 6225 model evaluations in all.

| pass | evaluations | iterations | how it ended |
|---|---|---|---|
| first stage | 3361 | 832 | each of the 112 curves on its tolerance |
| Eq. (8) | 140 | 27 | `ftol` termination condition is satisfied. |
| Eq. (9) | 296 | 24 | `gtol` termination condition is satisfied. |
| width term | 8 | 4 | `gtol` termination condition is satisfied. |
| body term | 32 | 8 | `gtol` termination condition is satisfied. |
| body term of n | 10 | 5 | `gtol` termination condition is satisfied. |
| current terms | 259 | 51 | `ftol` termination condition is satisfied. |
| last pass | 246 | 27 | `ftol` termination condition is satisfied. |
| cells' length pass | 1873 | 232 | `ftol` termination condition is satisfied. |

These parameters ended within 0.1% of their bounds' span from a bound, taken on the logarithm where both bounds are positive, and each stands on `signoff/pending` as a `miss:bound/` row.

| parameter near a bound | value | bounds | distance |
|---|---|---|---|
| `rds` | 1.01892e-15 | 0 to 5000 | 2.04e-19 |
| `a2` | 19.9962 | -20 to 20 | 9.56e-05 |
| `dcharge` | 0.00523602 | 0 to 10 | 0.000524 |
| `cells_shift_d` | 0.3 | -0.3 to 0.3 | 9.25e-17 |
| `cells_shift_sd` | 0.3 | -0.3 to 0.3 | 1.48e-15 |
| `theta1_cells` | 10 | -2 to 10 | 1.48e-16 |
| `theta2_cells` | -1 | -1 to 10 | 1.01e-17 |
| `theta1body_cells` | -2 | -2 to 2 | 5.55e-17 |

| parameter | value | standard error | source | meaning |
|---|---|---|---|---|
| `theta1` | 7.32428 | 0.563 | subthreshold-swing paper | first-order mobility reduction (1/V) of the effective mobility in Eq. (1) |
| `theta2` | -0.910312 | 0.098 | subthreshold-swing paper | second-order mobility reduction (1/V^2) of the effective mobility in Eq. (1) |
| `ec` | 9.00951 | 0.181 | subthreshold-swing paper | critical field Ec (V/um) of Eq. (1) |
| `ld` | 0.00621634 | 0.000254 | subthreshold-swing paper | velocity-saturation region length ld (um) of Eq. (1) |
| `rds` | 1.01892e-15 | 7.79 | subthreshold-swing paper | source plus drain resistance Rds (ohm um) of Eq. (1) |
| `dl` | -0.0114075 | 0.00503 | subthreshold-swing paper | channel length reduction dL (um), Leff = L - dL |
| `n0` | 1.21061 | 0.00133 | subthreshold-swing paper | long-channel swing n0 of Eq. (8) |
| `a1` | 0.0262754 | 0.00359 | subthreshold-swing paper | coefficient a1 of Eq. (8) |
| `a2` | 19.9962 | 2.58 | subthreshold-swing paper | coefficient a2 (V) of Eq. (8) |
| `l0` | 0.122803 | not given | subthreshold-swing paper | critical length l0 (um) of Eq. (8) |
| `r0` | 0.0702079 | 0.00348 | subthreshold-swing paper | drain coefficient r0 of Eq. (9) (V/V um^m) |
| `r1` | 0.081119 | not given | subthreshold-swing paper | body part r1 of the drain coefficient of Eq. (9) (1/V^0.5 um^m) |
| `m` | 0.313175 | 0.0353 | subthreshold-swing paper | length exponent m of Eq. (9) |
| `smoothing` | 5.60242 | 0.141 | subthreshold-swing paper | exponent of the smooth effective drain voltage Vdsx |
| `v1` | 0.368962 | 0.0048 | our own | saturating drain term: the drain voltage (V) over which the slope of the drain term of Eq. (9) falls as 1 / (1 + Vds / v1) |
| `gamma` | 0.246995 | not given | our own | body term: body coefficient (V^0.5) on Vth |
| `phi` | 1.06501 | not given | our own | body term: surface potential (V) of the body term |
| `ngate` | 0.0487929 | 0.00377 | our own | gate term: rise of n (1/V) with the gate voltage below threshold |
| `nwidth` | 0.0022111 | not given | our own | width term: 1/W coefficient (um) on n |
| `nbody` | 0.141759 | not given | our own | body term: coefficient (1/V^0.5) by which n falls with source-bulk bias |
| `kbody` | 0.221407 | not given | our own | body term: coefficient (1/V^0.5) by which the current factor falls with source-bulk bias |
| `wvth` | 0.00823241 | not given | our own | width term: 1/W coefficient (V um) on Vth0 |
| `wbeta` | -0.033384 | not given | our own | width term: 1/W coefficient (um) on the current factor |
| `mobility_share` | 0.670511 | 0.0059 | our own | mobility drain share: share of the fall of the charge from source to drain taken off the source charge in the mobility |
| `theta1l` | -0.851114 | 0.0607 | our own | mobility length term: 1/Leff coefficient (um/V) on theta1 |
| `theta2l` | 0.543747 | 0.0396 | our own | mobility length term: 1/Leff coefficient (um/V^2) on theta2 |
| `theta1body` | -1.85417 | not given | our own | mobility body term: coefficient (1/V^1.5) by which theta1 rises with the body term's depletion |
| `coulomb` | 6.76538 | 0.539 | our own | Coulomb term: mobility reduction by Coulomb scattering at zero inversion charge |
| `cbulk` | 1.07239 | 0.021 | our own | Coulomb term: depletion charge (V^0.5) over Cox, times sqrt(phi + Vsb), against which the inversion charge screens |
| `dcharge` | 0.00523602 | 0.00243 | our own | charge term: the drain term of Eq. (9) falls as 1 / (1 + dcharge qs) with the source charge qs |
| `dwidth` | 0 | not given | our own | width term: 1/W coefficient (um) on the drain term of Eq. (9) |
| `v1body` | 0 | not given | our own | body term: coefficient (1/V^0.5) by which v1 changes with the body term's depletion |

The cells' length terms (our own), `cells_<quantity>_<basis>`, by quantity and basis.

| quantity | 1 | w | s | d | ww | ss | dd | ws | wd | sd |
|---|---|---|---|---|---|---|---|---|---|---|
| shift | -0.02571 | -0.001787 | -0.00298 | 0.3 | -0.002514 | -0.002765 | -0.02437 | 0.002425 | -0.004885 | 0.3 |
| swing | 0.02847 | 0.003723 | -0.04213 | -0.08127 | -0.00233 | 0.1242 | 0.04217 | -0.005506 | 0.00391 | 0.02068 |
| factor | 0.6213 | 0.002667 | 0.3238 | 0.7191 | 0.02796 | -0.2116 |  | 0.05544 | -0.1803 | 0.2576 |
| coulomb | 0 | 0.1012 | 0.2613 | -0.6449 | -0.01443 | -0.4056 |  | 0.1146 | -0.2014 | -1.378 |
| field | 0.2837 | 0.005713 | -0.6815 | -0.9398 | 0.002394 | -0.1405 |  | -0.02708 | 0.1434 | -0.2101 |
| smoothing | -0.7633 | -0.07808 | 1.965 | -0.5631 | -0.01707 | 2.299 |  | -0.3884 | 0.2055 | -2.826 |

The cells' length values (our own), which the model takes at the first knot and blends into the scalars by the next.

| scalar | value | cells' length value |
|---|---|---|
| `theta1` | 7.32428 | 10 |
| `theta2` | -0.910312 | -1 |
| `ec` | 9.00951 | 4.84601 |
| `ld` | 0.00621634 | 0.00579818 |
| `rds` | 1.01892e-15 | 141.107 |
| `smoothing` | 5.60242 | 5.60242 |
| `r0` | 0.0702079 | 0.191313 |
| `r1` | 0.081119 | 0.16536 |
| `v1` | 0.368962 | 1.50056 |
| `ngate` | 0.0487929 | 0.0188133 |
| `mobility_share` | 0.670511 | 0.360042 |
| `theta1body` | -1.85417 | -2 |
| `cbulk` | 1.07239 | 0.807554 |
| `dcharge` | 0.00523602 | 0.161559 |
| `dwidth` | 0 | -0.0317088 |
| `v1body` | 0 | 0.427491 |
| `coulomb` | 6.76538 | 19.1521 |

At the cells' length the channel current rises with Vds over the biases that a cell reaches at 1.2 V (Vsb up to 0.9 V, Vgs and Vds up to the supply less Vsb, currents from 10 pA).

The knots by length, between which the model takes a monotone cubic in log L. Vth0 is the paper's, the current factor is our own, the drain slope of ln n is our own and the logarithm of the drain term's factor is our own.

| L (um) | Vth0 (V) | standard error | current factor (A/V^2) | standard error | drain slope of ln n | standard error | ln of the drain term's factor | standard error |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.493324 | not given | 0.00249452 | not given | -0.0433986 | not given | 0.0468512 | not given |
| 0.18 | 0.416277 | 0.000387 | 0.00239028 | 0.000176 | -0.0433986 | 0.0011 | 0.0468512 | 0.0801 |
| 0.28 | 0.351859 | 0.000267 | 0.00278834 | 0.000197 | -0.0355517 | 0.000808 | -0.00329823 | 0.0689 |
| 0.5 | 0.302115 | 0.00023 | 0.00316354 | 0.000221 | -0.0241535 | 0.000829 | -0.039405 | 0.0567 |
| 1 | 0.268262 | 0.000234 | 0.00341397 | 0.000238 | -0.0235397 | 0.00088 | -0.0346043 | 0.0491 |
| 2 | 0.246238 | 0.000241 | 0.00354015 | 0.000246 | -0.0220214 | 0.000894 | -0.0186113 | 0.0525 |
| 5 | 0.225152 | 0.000251 | 0.00361878 | 0.000252 | -0.0185135 | 0.00089 | 0.00985598 | 0.0709 |
| 10 | 0.212149 | 0.000256 | 0.00364751 | 0.000254 | -0.0164801 | 0.00088 | 0.035553 | 0.0901 |

Errors on the held-out points by class. A point held out for more than one reason counts in each of its classes.

| class | region | points judged | under the floor | worst error | bound | status | worst point |
|---|---|---|---|---|---|---|---|
| held-out lengths (0.15, 0.22, 0.35, 0.7, 1.4, 3, 7 um) | above | 24000 | 0 | 8.174% | 5% | misses | sg13_lv_nmos L 0.15 um W 1 um Vgs 0.405 V Vds 1.5 V Vsb 0 V tt (transfer sweep) |
| held-out lengths (0.15, 0.22, 0.35, 0.7, 1.4, 3, 7 um) | below | 2288 | 95 | 0.0519 dec | 0.05 dec | misses | sg13_lv_nmos L 0.15 um W 1 um Vgs 0 V Vds 1.5 V Vsb 0 V tt (transfer sweep) |
| held-out width (0.84 um) | above | 9956 | 0 | 5.358% | 5% | misses | sg13_lv_nmos L 0.13 um W 0.84 um Vgs 0.5 V Vds 0.9 V Vsb 1.2 V tt (body sweep) |
| held-out width (0.84 um) | below | 3812 | 680 | 0.0359 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 0.84 um Vgs 0.425 V Vds 0.9 V Vsb 1.2 V tt (body sweep) |
| held-out body bias (0.45 V) | above | 10155 | 0 | 3.108% | 5% | meets | sg13_lv_nmos L 0.13 um W 1.12 um Vgs 0.505 V Vds 0.6 V Vsb 0.45 V tt (body sweep) |
| held-out body bias (0.45 V) | below | 3847 | 747 | 0.0166 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 1 um Vgs 0.355 V Vds 0.9 V Vsb 0.45 V tt (body sweep) |
| held-out drain biases (0.2 to 0.4 V and 0.8 to 1 V) | above | 35600 | 0 | 7.016% | 5% | misses | sg13_lv_nmos L 0.15 um W 1 um Vgs 0.4 V Vds 1 V Vsb 0 V tt (output sweep) |
| held-out drain biases (0.2 to 0.4 V and 0.8 to 1 V) | below | 9157 | 1359 | 0.0398 dec | 0.05 dec | meets | sg13_lv_nmos L 7 um W 1 um Vgs 0 V Vds 0.3 V Vsb 0 V tt (transfer sweep) |
| the cells' transistors (12 lines at L 0.13 um) | above | 229846 | 0 | 5.271% | 5% | misses | sg13_lv_nmos L 0.13 um W 0.42 um Vgs 0.48 V Vds 1.3 V Vsb 0.9 V tt (cells sweep) |
| the cells' transistors (12 lines at L 0.13 um) | below | 89671 | 9175 | 0.0332 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 0.42 um Vgs 0.395 V Vds 1.3 V Vsb 0.9 V tt (cells sweep) |
| the transfer lengths and those inset from the knots (29 lengths at W 1 um) | above | 58272 | 0 | 8.181% | 5% | misses | sg13_lv_nmos L 0.15 um W 1 um Vgs 0.405 V Vds 1.45 V Vsb 0 V tt (knots sweep) |
| the transfer lengths and those inset from the knots (29 lengths at W 1 um) | below | 11236 | 23 | 0.0509 dec | 0.05 dec | misses | sg13_lv_nmos L 0.15 um W 1 um Vgs 0 V Vds 1.45 V Vsb 0 V tt (knots sweep) |

## Emitted model against PSP

Each fitted card is written as a `.model` card of the Verilog-A module `veriloga/caswing_mos.va`, which OpenVAF compiles and ngspice loads. The devices bench runs the transfer, width, body, cells, knots, insets and output decks of the sweeps twice, on PSP and on the compiled module, with identical netlists, and judges the held-out points as the fit is judged. Each figure is the worst error over the kept points: those of every range that `signoff/pending` does not name, and those of the range that the rebuilt cells use, which is never left out.

| corner | nmos above (%) | nmos below (dec) | pmos above (%) | pmos below (dec) | ranges kept | ranges left out | decks run | decks cached |
|---|---|---|---|---|---|---|---|---|
| tt | 4.3265 | 0.03982 | 4.3703 | 0.04771 | 21 | 7 | 0 | 28 |
| ff | 4.7358 | 0.04650 | 4.3029 | 0.02434 | 6 | 22 | 0 | 28 |
| ss | 4.7792 | 0.03941 | 3.8780 | 0.03437 | 21 | 7 | 0 | 28 |

The range of the rebuilt cells at each corner is L 0.13 um, the cell widths, |Vds| up to the corner's supply and |Vsb| up to 0.9 V. A miss there fails the bench.

| device | corner | region | points judged | under the floor | worst error | bound | status | worst point |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | above | 243050 | 0 | 4.292% | 5% | meets | sg13_lv_nmos L 0.13 um W 1.12 um Vgs 0.555 V Vds 0.8 V Vsb 0.9 V tt (cells sweep) |
| sg13_lv_nmos | tt | below | 94553 | 10598 | 0.0250 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 1 um Vgs 0.405 V Vds 0.9 V Vsb 0.9 V tt (body sweep) |
| sg13_lv_pmos | tt | above | 239279 | 0 | 2.859% | 5% | meets | sg13_lv_pmos L 0.13 um W 0.84 um Vgs 0.525 V Vds 0.2 V Vsb 0 V tt (cells sweep) |
| sg13_lv_pmos | tt | below | 99937 | 8985 | 0.0195 dec | 0.05 dec | meets | sg13_lv_pmos L 0.13 um W 1 um Vgs 0 V Vds 1 V Vsb 0 V tt (cells sweep) |
| sg13_lv_nmos | ff | above | 264709 | 0 | 3.884% | 5% | meets | sg13_lv_nmos L 0.13 um W 1.12 um Vgs 0.49 V Vds 0.4 V Vsb 0.9 V ff (cells sweep) |
| sg13_lv_nmos | ff | below | 88456 | 20320 | 0.0308 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 0.42 um Vgs 0.355 V Vds 1.3 V Vsb 0.9 V ff (cells sweep) |
| sg13_lv_pmos | ff | above | 262204 | 0 | 2.803% | 5% | meets | sg13_lv_pmos L 0.13 um W 0.42 um Vgs 0.585 V Vds 0.2 V Vsb 0.75 V ff (cells sweep) |
| sg13_lv_pmos | ff | below | 96868 | 14413 | 0.0243 dec | 0.05 dec | meets | sg13_lv_pmos L 0.13 um W 0.74 um ng 8 Vgs 0 V Vds 0.3 V Vsb 0.3 V ff (cells sweep) |
| sg13_lv_nmos | ss | above | 206461 | 0 | 4.779% | 5% | meets | sg13_lv_nmos L 0.13 um W 1 um Vgs 0.46 V Vds 1 V Vsb 0.9 V ss (cells sweep) |
| sg13_lv_nmos | ss | below | 86233 | 1327 | 0.0332 dec | 0.05 dec | meets | sg13_lv_nmos L 0.13 um W 0.42 um Vgs 0.135 V Vds 0.1 V Vsb 0.3 V ss (cells sweep) |
| sg13_lv_pmos | ss | above | 202707 | 0 | 2.180% | 5% | meets | sg13_lv_pmos L 0.13 um W 0.42 um Vgs 0.45 V Vds 0.2 V Vsb 0 V ss (cells sweep) |
| sg13_lv_pmos | ss | below | 91314 | 0 | 0.0127 dec | 0.05 dec | meets | sg13_lv_pmos L 0.13 um W 0.42 um Vgs 0 V Vds 0.3 V Vsb 0 V ss (body sweep) |

### Error histograms

The histograms pool the errors of the compiled model on held-out points of every device and corner, from the devices bench, one for each region, with the bound drawn in. Each is made by the run named above.

![drain-current error above threshold](error_above.png)
![drain-current error below threshold](error_below.png)

## Validity of the single-equation model

A device range is a device, corner, length interval between neighbouring fit lengths, and region. Each interval holds its lower end, and the last one holds both ends. The table gives each range with the worst error of the compiled model on held-out points against its bound, from the devices bench.

| device | corner | L (um) | region | points judged | under the floor | worst error | bound | status | pending row |
|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 0.13 to 0.18 | above | 274339 | 0 | 8.181% | 5% | misses | `range:sg13_lv_nmos/tt/L0.13-0.18/above` |
| sg13_lv_nmos | tt | 0.13 to 0.18 | below | 105503 | 11559 | 0.0519 dec | 0.05 dec | misses | `range:sg13_lv_nmos/tt/L0.13-0.18/below` |
| sg13_lv_nmos | tt | 0.18 to 0.28 | above | 11858 | 0 | 5.880% | 5% | misses | `range:sg13_lv_nmos/tt/L0.18-0.28/above` |
| sg13_lv_nmos | tt | 0.18 to 0.28 | below | 2678 | 13 | 0.0376 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | tt | 0.28 to 0.5 | above | 12412 | 0 | 5.380% | 5% | misses | `range:sg13_lv_nmos/tt/L0.28-0.5/above` |
| sg13_lv_nmos | tt | 0.28 to 0.5 | below | 2124 | 13 | 0.0355 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | tt | 0.5 to 1 | above | 12747 | 0 | 4.326% | 5% | meets |  |
| sg13_lv_nmos | tt | 0.5 to 1 | below | 1789 | 13 | 0.0354 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | tt | 1 to 2 | above | 12962 | 0 | 3.041% | 5% | meets |  |
| sg13_lv_nmos | tt | 1 to 2 | below | 1574 | 13 | 0.0310 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | tt | 2 to 5 | above | 13116 | 0 | 2.824% | 5% | meets |  |
| sg13_lv_nmos | tt | 2 to 5 | below | 1420 | 13 | 0.0369 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | tt | 5 to 10 | above | 16217 | 0 | 3.456% | 5% | meets |  |
| sg13_lv_nmos | tt | 5 to 10 | below | 1574 | 13 | 0.0398 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 0.13 to 0.18 | above | 269985 | 0 | 22.022% | 5% | misses | `range:sg13_lv_pmos/tt/L0.13-0.18/above` |
| sg13_lv_pmos | tt | 0.13 to 0.18 | below | 111557 | 9859 | 0.0557 dec | 0.05 dec | misses | `range:sg13_lv_pmos/tt/L0.13-0.18/below` |
| sg13_lv_pmos | tt | 0.18 to 0.28 | above | 11146 | 0 | 4.996% | 5% | meets | `range:sg13_lv_pmos/tt/L0.18-0.28/above` |
| sg13_lv_pmos | tt | 0.18 to 0.28 | below | 3343 | 60 | 0.0477 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 0.28 to 0.5 | above | 11312 | 0 | 4.370% | 5% | meets |  |
| sg13_lv_pmos | tt | 0.28 to 0.5 | below | 3059 | 178 | 0.0301 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 0.5 to 1 | above | 11438 | 0 | 4.335% | 5% | meets |  |
| sg13_lv_pmos | tt | 0.5 to 1 | below | 2781 | 330 | 0.0284 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 1 to 2 | above | 11517 | 0 | 3.327% | 5% | meets |  |
| sg13_lv_pmos | tt | 1 to 2 | below | 2550 | 482 | 0.0313 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 2 to 5 | above | 11561 | 0 | 2.204% | 5% | meets |  |
| sg13_lv_pmos | tt | 2 to 5 | below | 2331 | 657 | 0.0363 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | tt | 5 to 10 | above | 14169 | 0 | 1.905% | 5% | meets |  |
| sg13_lv_pmos | tt | 5 to 10 | below | 2563 | 1072 | 0.0363 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ff | 0.13 to 0.18 | above | 278016 | 0 | 7.927% | 5% | misses | `range:sg13_lv_nmos/ff/L0.13-0.18/above` |
| sg13_lv_nmos | ff | 0.13 to 0.18 | below | 92162 | 21223 | 0.0502 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ff/L0.13-0.18/below` |
| sg13_lv_nmos | ff | 0.18 to 0.28 | above | 11888 | 0 | 7.123% | 5% | misses | `range:sg13_lv_nmos/ff/L0.18-0.28/above` |
| sg13_lv_nmos | ff | 0.18 to 0.28 | below | 2530 | 131 | 0.0465 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ff | 0.28 to 0.5 | above | 12400 | 0 | 7.150% | 5% | misses | `range:sg13_lv_nmos/ff/L0.28-0.5/above` |
| sg13_lv_nmos | ff | 0.28 to 0.5 | below | 2108 | 41 | 0.0494 dec | 0.05 dec | meets | `range:sg13_lv_nmos/ff/L0.28-0.5/below` |
| sg13_lv_nmos | ff | 0.5 to 1 | above | 12706 | 0 | 6.699% | 5% | misses | `range:sg13_lv_nmos/ff/L0.5-1/above` |
| sg13_lv_nmos | ff | 0.5 to 1 | below | 1829 | 14 | 0.0501 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ff/L0.5-1/below` |
| sg13_lv_nmos | ff | 1 to 2 | above | 12890 | 0 | 4.736% | 5% | meets |  |
| sg13_lv_nmos | ff | 1 to 2 | below | 1646 | 13 | 0.0488 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ff | 2 to 5 | above | 13009 | 0 | 3.971% | 5% | meets |  |
| sg13_lv_nmos | ff | 2 to 5 | below | 1526 | 14 | 0.0630 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ff/L2-5/below` |
| sg13_lv_nmos | ff | 5 to 10 | above | 16042 | 0 | 5.338% | 5% | misses | `range:sg13_lv_nmos/ff/L5-10/above` |
| sg13_lv_nmos | ff | 5 to 10 | below | 1731 | 31 | 0.0659 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ff/L5-10/below` |
| sg13_lv_pmos | ff | 0.13 to 0.18 | above | 275231 | 0 | 6.570% | 5% | misses | `range:sg13_lv_pmos/ff/L0.13-0.18/above` |
| sg13_lv_pmos | ff | 0.13 to 0.18 | below | 100902 | 15268 | 0.0749 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L0.13-0.18/below` |
| sg13_lv_pmos | ff | 0.18 to 0.28 | above | 11272 | 0 | 9.051% | 5% | misses | `range:sg13_lv_pmos/ff/L0.18-0.28/above` |
| sg13_lv_pmos | ff | 0.18 to 0.28 | below | 2827 | 450 | 0.0906 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L0.18-0.28/below` |
| sg13_lv_pmos | ff | 0.28 to 0.5 | above | 11407 | 0 | 6.435% | 5% | misses | `range:sg13_lv_pmos/ff/L0.28-0.5/above` |
| sg13_lv_pmos | ff | 0.28 to 0.5 | below | 2502 | 640 | 0.0500 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L0.28-0.5/below` |
| sg13_lv_pmos | ff | 0.5 to 1 | above | 11548 | 0 | 6.368% | 5% | misses | `range:sg13_lv_pmos/ff/L0.5-1/above` |
| sg13_lv_pmos | ff | 0.5 to 1 | below | 2227 | 774 | 0.0519 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L0.5-1/below` |
| sg13_lv_pmos | ff | 1 to 2 | above | 11633 | 0 | 4.303% | 5% | meets |  |
| sg13_lv_pmos | ff | 1 to 2 | below | 2035 | 881 | 0.0540 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L1-2/below` |
| sg13_lv_pmos | ff | 2 to 5 | above | 11679 | 0 | 2.868% | 5% | meets |  |
| sg13_lv_pmos | ff | 2 to 5 | below | 1863 | 1007 | 0.0615 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L2-5/below` |
| sg13_lv_pmos | ff | 5 to 10 | above | 14320 | 0 | 2.534% | 5% | meets |  |
| sg13_lv_pmos | ff | 5 to 10 | below | 2052 | 1432 | 0.0616 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ff/L5-10/below` |
| sg13_lv_nmos | ss | 0.13 to 0.18 | above | 277413 | 0 | 8.696% | 5% | misses | `range:sg13_lv_nmos/ss/L0.13-0.18/above` |
| sg13_lv_nmos | ss | 0.13 to 0.18 | below | 112355 | 1633 | 0.0556 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ss/L0.13-0.18/below` |
| sg13_lv_nmos | ss | 0.18 to 0.28 | above | 12159 | 0 | 8.187% | 5% | misses | `range:sg13_lv_nmos/ss/L0.18-0.28/above` |
| sg13_lv_nmos | ss | 0.18 to 0.28 | below | 2377 | 13 | 0.0596 dec | 0.05 dec | misses | `range:sg13_lv_nmos/ss/L0.18-0.28/below` |
| sg13_lv_nmos | ss | 0.28 to 0.5 | above | 12704 | 0 | 5.504% | 5% | misses | `range:sg13_lv_nmos/ss/L0.28-0.5/above` |
| sg13_lv_nmos | ss | 0.28 to 0.5 | below | 1832 | 13 | 0.0394 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ss | 0.5 to 1 | above | 13091 | 0 | 3.718% | 5% | meets |  |
| sg13_lv_nmos | ss | 0.5 to 1 | below | 1445 | 13 | 0.0322 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ss | 1 to 2 | above | 13346 | 0 | 2.592% | 5% | meets |  |
| sg13_lv_nmos | ss | 1 to 2 | below | 1190 | 13 | 0.0294 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ss | 2 to 5 | above | 13536 | 0 | 2.045% | 5% | meets |  |
| sg13_lv_nmos | ss | 2 to 5 | below | 1000 | 13 | 0.0259 dec | 0.05 dec | meets |  |
| sg13_lv_nmos | ss | 5 to 10 | above | 16793 | 0 | 1.823% | 5% | meets |  |
| sg13_lv_nmos | ss | 5 to 10 | below | 998 | 13 | 0.0199 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 0.13 to 0.18 | above | 272204 | 0 | 25.205% | 5% | misses | `range:sg13_lv_pmos/ss/L0.13-0.18/above` |
| sg13_lv_pmos | ss | 0.13 to 0.18 | below | 119184 | 13 | 0.1423 dec | 0.05 dec | misses | `range:sg13_lv_pmos/ss/L0.13-0.18/below` |
| sg13_lv_pmos | ss | 0.18 to 0.28 | above | 11395 | 0 | 3.878% | 5% | meets |  |
| sg13_lv_pmos | ss | 0.18 to 0.28 | below | 3141 | 13 | 0.0344 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 0.28 to 0.5 | above | 11549 | 0 | 3.054% | 5% | meets |  |
| sg13_lv_pmos | ss | 0.28 to 0.5 | below | 2987 | 13 | 0.0186 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 0.5 to 1 | above | 11667 | 0 | 2.476% | 5% | meets |  |
| sg13_lv_pmos | ss | 0.5 to 1 | below | 2869 | 13 | 0.0151 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 1 to 2 | above | 11746 | 0 | 2.045% | 5% | meets |  |
| sg13_lv_pmos | ss | 1 to 2 | below | 2790 | 13 | 0.0104 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 2 to 5 | above | 11780 | 0 | 1.512% | 5% | meets |  |
| sg13_lv_pmos | ss | 2 to 5 | below | 2756 | 13 | 0.0089 dec | 0.05 dec | meets |  |
| sg13_lv_pmos | ss | 5 to 10 | above | 14450 | 0 | 1.674% | 5% | meets |  |
| sg13_lv_pmos | ss | 5 to 10 | below | 3341 | 13 | 0.0096 dec | 0.05 dec | meets |  |

The model is claimed valid, at W 1 um and Vsb 0 away from the cells' length and at per-finger widths of 0.42 to 1.12 um, only in the ranges that meet their bound by more than the agreement tolerance (0.05% above threshold and 0.001 dec below threshold), 49 of 84: sg13_lv_nmos at tt, L 0.18 to 0.28 um, below threshold; sg13_lv_nmos at tt, L 0.28 to 0.5 um, below threshold; sg13_lv_nmos at tt, L 0.5 to 1 um, above threshold; sg13_lv_nmos at tt, L 0.5 to 1 um, below threshold; sg13_lv_nmos at tt, L 1 to 2 um, above threshold; sg13_lv_nmos at tt, L 1 to 2 um, below threshold; sg13_lv_nmos at tt, L 2 to 5 um, above threshold; sg13_lv_nmos at tt, L 2 to 5 um, below threshold; sg13_lv_nmos at tt, L 5 to 10 um, above threshold; sg13_lv_nmos at tt, L 5 to 10 um, below threshold; sg13_lv_pmos at tt, L 0.18 to 0.28 um, below threshold; sg13_lv_pmos at tt, L 0.28 to 0.5 um, above threshold; sg13_lv_pmos at tt, L 0.28 to 0.5 um, below threshold; sg13_lv_pmos at tt, L 0.5 to 1 um, above threshold; sg13_lv_pmos at tt, L 0.5 to 1 um, below threshold; sg13_lv_pmos at tt, L 1 to 2 um, above threshold; sg13_lv_pmos at tt, L 1 to 2 um, below threshold; sg13_lv_pmos at tt, L 2 to 5 um, above threshold; sg13_lv_pmos at tt, L 2 to 5 um, below threshold; sg13_lv_pmos at tt, L 5 to 10 um, above threshold; sg13_lv_pmos at tt, L 5 to 10 um, below threshold; sg13_lv_nmos at ff, L 0.18 to 0.28 um, below threshold; sg13_lv_nmos at ff, L 1 to 2 um, above threshold; sg13_lv_nmos at ff, L 1 to 2 um, below threshold; sg13_lv_nmos at ff, L 2 to 5 um, above threshold; sg13_lv_pmos at ff, L 1 to 2 um, above threshold; sg13_lv_pmos at ff, L 2 to 5 um, above threshold; sg13_lv_pmos at ff, L 5 to 10 um, above threshold; sg13_lv_nmos at ss, L 0.28 to 0.5 um, below threshold; sg13_lv_nmos at ss, L 0.5 to 1 um, above threshold; sg13_lv_nmos at ss, L 0.5 to 1 um, below threshold; sg13_lv_nmos at ss, L 1 to 2 um, above threshold; sg13_lv_nmos at ss, L 1 to 2 um, below threshold; sg13_lv_nmos at ss, L 2 to 5 um, above threshold; sg13_lv_nmos at ss, L 2 to 5 um, below threshold; sg13_lv_nmos at ss, L 5 to 10 um, above threshold; sg13_lv_nmos at ss, L 5 to 10 um, below threshold; sg13_lv_pmos at ss, L 0.18 to 0.28 um, above threshold; sg13_lv_pmos at ss, L 0.18 to 0.28 um, below threshold; sg13_lv_pmos at ss, L 0.28 to 0.5 um, above threshold; sg13_lv_pmos at ss, L 0.28 to 0.5 um, below threshold; sg13_lv_pmos at ss, L 0.5 to 1 um, above threshold; sg13_lv_pmos at ss, L 0.5 to 1 um, below threshold; sg13_lv_pmos at ss, L 1 to 2 um, above threshold; sg13_lv_pmos at ss, L 1 to 2 um, below threshold; sg13_lv_pmos at ss, L 2 to 5 um, above threshold; sg13_lv_pmos at ss, L 2 to 5 um, below threshold; sg13_lv_pmos at ss, L 5 to 10 um, above threshold; sg13_lv_pmos at ss, L 5 to 10 um, below threshold. The 33 ranges that miss are not claimed, and each is named on `signoff/pending` as a `range:` row with its worst measured error (the last column gives the row). The 2 ranges that meet their bound within the agreement tolerance are not claimed either, and each is named there too. Every range has judged points.

## Threshold methods

The constant-current threshold is the gate voltage at 100 nA x W/L. The second derivative is the peak of d2Id/dVg2 within 150 mV of the constant-current threshold, and a second peak within 10% of it is a failed extraction. Linear extrapolation takes the tangent at peak gm, the ratio method extrapolates Id/sqrt(gm), and the integral function fits D(Vgg) of the overview paper's section 3.2.

These three extrapolate the linear-region model Id = K (Vg - VT - Vd/2) Vd, and each takes Vd/2 off its intercept, so all three give the threshold of linear extrapolation less Vd/2. The ratio and integral-function methods fit a strong-inversion window that runs from 200 mV above the method's own threshold to the end of the sweep, solved as a fixed point. Series resistance moves the gm peak but not that threshold, so the window stays put. The overdrive is our convention, and on the kit's strong mobility reduction both thresholds rise with it.

Swing S is the least dVg/dlog10(Id) below threshold over currents above 10 pA, and n = S / (ln 10 kT/q), at each drain bias below that bias's own constant-current threshold. DIBL at each drain bias is the constant-current threshold shift from the first bias over the bias step, and reads failed where either threshold failed.

The plots show each quantity against length, width and body bias, one panel a device, corner and temperature, each made by the run named above (plan `default` (default.toml, sha256 c2833227574b), commit 76af52adac37 with uncommitted changes, 2026-12-21 19:23 UTC).

![threshold transfer](threshold_transfer.png)

### Against length

#### sg13_lv_nmos, tt (mos_tt), 25 C, against length (W 1 um)

Threshold by each method at Vd = 0.05 V, in mV. Held-out points are marked with an asterisk.

| L (um) | constant current | linear extrapolation | second derivative | ratio | integral function | spread (mV) | S (mV/dec) | n | PSP vth at CC (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 453.2 | 547.6 | 528.1 | 616.1 | 546.1 | 163.0 | 84.30 | 1.4250 | 458.3 |
| 0.15* | 421.7 | 509.9 | 490.9 | 584.0 | 513.8 | 162.3 | 82.05 | 1.3869 | 433.2 |
| 0.18 | 384.0 | 466.6 | 449.9 | 547.1 | 475.9 | 163.0 | 79.85 | 1.3498 | 400.3 |
| 0.22* | 349.6 | 427.9 | 413.8 | 513.7 | 441.2 | 164.1 | 78.10 | 1.3202 | 369.3 |
| 0.28 | 316.4 | 390.1 | 379.2 | 480.7 | 406.4 | 164.3 | 76.60 | 1.2947 | 339.5 |
| 0.35* | 292.3 | 363.1 | 354.3 | 457.0 | 380.8 | 164.7 | 75.59 | 1.2777 | 317.6 |
| 0.5 | 263.3 | 331.5 | 324.5 | 429.4 | 350.2 | 166.1 | 74.48 | 1.2589 | 290.8 |
| 0.7* | 243.1 | 310.0 | 304.0 | 410.8 | 329.0 | 167.6 | 73.78 | 1.2471 | 271.8 |
| 1 | 226.6 | 292.7 | 287.2 | 396.0 | 311.7 | 169.3 | 73.28 | 1.2386 | 256.1 |
| 1.4* | 214.2 | 279.8 | 274.7 | 385.1 | 298.8 | 171.0 | 72.95 | 1.2332 | 244.1 |
| 2 | 203.2 | 268.5 | 263.6 | 375.9 | 287.6 | 172.7 | 72.72 | 1.2292 | 233.4 |
| 3* | 192.7 | 257.8 | 253.0 | 367.5 | 276.9 | 174.9 | 72.54 | 1.2262 | 223.1 |
| 5 | 181.3 | 246.4 | 241.6 | 359.5 | 265.5 | 178.1 | 72.41 | 1.2241 | 211.9 |
| 7* | 174.7 | 239.8 | 235.0 | 355.9 | 259.0 | 181.2 | 72.37 | 1.2233 | 205.4 |
| 10 | 168.1 | 233.3 | 228.4 | 354.4 | 252.6 | 186.3 | 72.34 | 1.2228 | 198.9 |

Constant-current threshold against drain bias, with PSP's `vth` at the same bias (a different definition, shown to catch a factor or sign error), in mV, DIBL in mV/V and n. Drain biases held out of the fit are marked with an asterisk.

| L (um) | CC at 0.05 V | PSP at 0.05 V | CC at 0.3 V* | PSP at 0.3 V* | DIBL at 0.3 V* | n at 0.3 V* | CC at 0.6 V | PSP at 0.6 V | DIBL at 0.6 V | n at 0.6 V | CC at 0.9 V* | PSP at 0.9 V* | DIBL at 0.9 V* | n at 0.9 V* | CC at 1.2 V | PSP at 1.2 V | DIBL at 1.2 V | n at 1.2 V | CC at 1.5 V | PSP at 1.5 V | DIBL at 1.5 V | n at 1.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 453.2 | 458.3 | 420.7 | 457.8 | 129.8 | 1.4122 | 401.1 | 457.0 | 94.8 | 1.4030 | 388.3 | 456.2 | 76.3 | 1.3983 | 379.2 | 455.4 | 64.3 | 1.3956 | 372.2 | 454.5 | 55.8 | 1.3938 |
| 0.15* | 421.7 | 433.2 | 391.2 | 433.0 | 122.0 | 1.3749 | 372.7 | 432.7 | 89.1 | 1.3663 | 360.9 | 432.4 | 71.6 | 1.3619 | 352.6 | 432.1 | 60.1 | 1.3593 | 346.4 | 431.8 | 52.0 | 1.3577 |
| 0.18 | 384.0 | 400.3 | 355.9 | 400.2 | 112.5 | 1.3389 | 338.8 | 400.1 | 82.2 | 1.3310 | 327.9 | 400.0 | 66.0 | 1.3269 | 320.3 | 399.9 | 55.4 | 1.3245 | 314.6 | 399.8 | 47.9 | 1.3229 |
| 0.22* | 349.6 | 369.3 | 323.7 | 369.3 | 103.5 | 1.3103 | 308.0 | 369.2 | 75.5 | 1.3029 | 298.0 | 369.2 | 60.7 | 1.2990 | 290.9 | 369.2 | 51.0 | 1.2967 | 285.6 | 369.1 | 44.1 | 1.2952 |
| 0.28 | 316.4 | 339.5 | 293.2 | 339.5 | 92.7 | 1.2859 | 279.1 | 339.5 | 67.9 | 1.2790 | 269.8 | 339.5 | 54.8 | 1.2753 | 263.3 | 339.4 | 46.2 | 1.2730 | 258.3 | 339.4 | 40.1 | 1.2716 |
| 0.35* | 292.3 | 317.6 | 271.2 | 317.6 | 84.7 | 1.2697 | 258.2 | 317.6 | 62.1 | 1.2632 | 249.6 | 317.6 | 50.3 | 1.2596 | 243.5 | 317.6 | 42.5 | 1.2574 | 238.8 | 317.6 | 36.9 | 1.2560 |
| 0.5 | 263.3 | 290.8 | 244.5 | 290.8 | 75.3 | 1.2518 | 233.1 | 290.8 | 55.0 | 1.2459 | 225.4 | 290.8 | 44.6 | 1.2425 | 219.8 | 290.8 | 37.8 | 1.2404 | 215.5 | 290.8 | 33.0 | 1.2391 |
| 0.7* | 243.1 | 271.8 | 226.0 | 271.8 | 68.8 | 1.2407 | 215.7 | 271.8 | 49.8 | 1.2353 | 208.8 | 271.8 | 40.4 | 1.2321 | 203.7 | 271.8 | 34.3 | 1.2301 | 199.7 | 271.8 | 30.0 | 1.2290 |
| 1 | 226.6 | 256.1 | 210.8 | 256.1 | 63.3 | 1.2329 | 201.7 | 256.1 | 45.4 | 1.2279 | 195.4 | 256.1 | 36.8 | 1.2250 | 190.7 | 256.1 | 31.2 | 1.2231 | 187.1 | 256.1 | 27.3 | 1.2222 |
| 1.4* | 214.2 | 244.1 | 199.4 | 244.1 | 59.1 | 1.2279 | 191.2 | 244.1 | 41.8 | 1.2234 | 185.4 | 244.1 | 33.8 | 1.2206 | 181.1 | 244.1 | 28.7 | 1.2190 | 177.8 | 244.1 | 25.1 | 1.2184 |
| 2 | 203.2 | 233.4 | 189.4 | 233.4 | 55.3 | 1.2244 | 182.0 | 233.4 | 38.6 | 1.2203 | 176.8 | 233.4 | 31.1 | 1.2177 | 172.8 | 233.4 | 26.4 | 1.2164 | 169.7 | 233.4 | 23.1 | 1.2161 |
| 3* | 192.7 | 223.1 | 179.7 | 223.1 | 51.6 | 1.2219 | 173.2 | 223.1 | 35.4 | 1.2182 | 168.5 | 223.1 | 28.4 | 1.2160 | 165.0 | 223.1 | 24.1 | 1.2150 | 162.1 | 223.1 | 21.0 | 1.2153 |
| 5 | 181.3 | 211.9 | 169.4 | 211.9 | 47.8 | 1.2203 | 163.7 | 211.9 | 32.0 | 1.2171 | 159.6 | 211.9 | 25.5 | 1.2154 | 156.5 | 211.9 | 21.6 | 1.2150 | 154.0 | 211.9 | 18.8 | 1.2162 |
| 7* | 174.7 | 205.4 | 163.3 | 205.4 | 45.6 | 1.2198 | 158.1 | 205.4 | 30.1 | 1.2170 | 154.4 | 205.4 | 23.8 | 1.2156 | 151.6 | 205.4 | 20.1 | 1.2157 | 149.2 | 205.4 | 17.5 | 1.2177 |
| 10 | 168.1 | 198.9 | 157.2 | 198.9 | 43.6 | 1.2197 | 152.6 | 198.9 | 28.3 | 1.2172 | 149.2 | 198.9 | 22.2 | 1.2163 | 146.6 | 198.9 | 18.7 | 1.2171 | 144.5 | 198.9 | 16.3 | 1.2200 |

## The level-3 check

The table gives the threshold in volts by each method against the series resistance, which is the same at source and drain. The last column is the paper's value for its own method. It is printed for comparison, and nothing is gated on it. The paper takes no Vd/2 off, so its value compares with ours plus 25 mV at the bench's 50 mV drain bias.

| method | 0 Ohm | 10 Ohm | 100 Ohm | 1 kOhm | 10 kOhm | paper |
|---|---|---|---|---|---|---|
| constant current | 0.4499 | 0.4499 | 0.4499 | 0.4532 | 0.5096 |  |
| linear extrapolation | 0.4095 | 0.4093 | 0.4074 | 0.3912 | 0.3739 |  |
| second derivative | 0.4381 | 0.4379 | 0.4357 | 0.4197 | 0.3924 |  |
| ratio | 0.4139 | 0.4151 | 0.4211 | 0.4224 | 0.4117 |  |
| integral function | 0.4141 | 0.4143 | 0.4154 | 0.4182 | 0.4168 | 0.44 |

`integral_spread_mv` = 4.13

`linear_shift_mv` = 35.61
