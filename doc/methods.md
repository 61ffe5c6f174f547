# Threshold methods

caswing extracts the threshold of every transfer curve by five methods of the overview of threshold-voltage
extraction methods (sections 2 and 3). Each works on the linear-region curve at the plan's first drain bias,
in magnitudes, and is coded in `caswing/threshold.py`.

| method | definition |
|---|---|
| constant current | gate voltage at Id = 100 nA x W/L, by interpolation in log current |
| linear extrapolation | tangent at peak gm extrapolated to Id = 0, less Vd/2 |
| second derivative | vertex of the tallest peak of d2Id/dVg2 within 150 mV of the constant-current threshold |
| ratio | intercept of Id/sqrt(gm) against Vg over the strong-inversion window, less Vd/2 |
| integral function | fit of D(Vgg) of section 3.2, Eq. (7), over the strong-inversion window, less Vd/2 |

## The Vd/2 convention

The three methods that extrapolate a linear-region model read the gate voltage at which Id = K (Vg - VT -
Vd/2) Vd would reach zero, and each takes Vd/2 off that intercept. Before they shared the convention, linear
extrapolation took Vd/2 off and the other two did not, which put 25 mV of the spread at 50 mV on the
convention alone. The threshold is thus the one of linear extrapolation less Vds/2, and the integral-function
paper's own figure of 0.44 V for its level-3 device, which has no Vd/2 taken off, compares with ours plus
25 mV.

## The strong-inversion window

The ratio and integral-function methods fit a window that runs from 200 mV above the method's own threshold
to the end of the sweep. The start is solved as a fixed point, where the method's threshold plus 200 mV
equals the window's first gate voltage. From a first window at the gm peak we take one fixed-point step and
then secant steps, each no longer than the first, until the excess of threshold plus 200 mV over the start
changes sign. The bracket is narrowed to one grid interval, and the two grid points around the crossing are
interpolated. The steps are kept short because the integral function's excess changes sign again a few
points from the end of the sweep. Run beside the earlier grid walk (commit 1a3024e) on the 462 curves that
`caswing sweep` makes of the shipped plan, this search gave the same thresholds to within 2e-6 mV, with 4.0
fits a curve against 5.7. `tests/test_saved_thresholds.py` holds eight of those curves to the earlier
thresholds within 0.01 mV. We anchor the window there because series resistance moves
the gm peak and leaves the method's own threshold in place. On the kit's NMOS at 0.13 um, tt, 50 mV, 200 Ohm
at source and drain moves the gm peak from 0.885 V to 0.74 V. With the window at the gm peak the
integral-function threshold moved by 46.2 mV, and with the anchored window it moves by 0.7 mV
(`tests/test_threshold.py::test_series_resistance_on_psp`, which holds NMOS and PMOS at 0.13 and 1 um to 10 mV).

The kit's mobility reduction is far from first order, so the result depends on the overdrive. On the same
curve the integral-function threshold is 472.7, 546.1 and 592.9 mV at 0.1, 0.2 and 0.3 V overdrive, and the
ratio threshold 587.1, 616.2 and 641.3 mV. The 200 mV overdrive is a convention of ours, chosen to keep the
window clear of the knee of the curve, and both methods take it from `threshold.OVERDRIVE`.

A curve whose threshold plus the overdrive leaves fewer than five points to the end of the sweep, or lies at
or below its start, gives a failed extraction with its reason, never a number.

## Swing, DIBL and the curves they use

Every method runs on the transfer curves at every length, on the width curves at every width and on the body
curves at every width and source-bulk bias, all at the first drain bias. Swing and n are taken at every drain
bias below that bias's own constant-current threshold, over currents above 10 pA, and DIBL at each drain bias
comes from that bias's own threshold.

## Currents near zero

The decks run with `abstol=1e-14`, so ngspice resolves no sign in a current below 10 fA. Far below threshold
at -40 C such a current can read a few fA negative, and the methods and the sweep loader take it as it is. A
current that is negative beyond 10 fA is refused as a current of the wrong sign. No point below 10 pA enters
the swing, and none near zero lies in the window of any method.
