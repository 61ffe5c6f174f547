import math

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import least_squares

CURRENT_PER_SQUARE = 100e-9
FLOOR = 10e-12
WINDOW = 0.150
PEAK_RATIO = 0.10
MIN_FIT_POINTS = 5
OVERDRIVE = 0.200

# The decks' abstol. ngspice resolves no sign in a current smaller than this, so such a current may read
# slightly negative (the PMOS body sweep of mos_ss at -40 C gives -4 fA) and is not refused.
RESOLUTION = 1e-14

METHODS = ("constant_current", "linear_extrapolation", "second_derivative", "ratio", "integral_function")


class ExtractionError(Exception):
    pass


def _curve(vg, id, vd, minimum: int) -> tuple[np.ndarray, np.ndarray, float]:
    if vg is None or id is None or vd is None:
        raise ExtractionError("gate voltage, drain current or drain bias missing")
    try:
        vg = np.asarray(vg, dtype=float)
        id = np.asarray(id, dtype=float)
        vd = float(vd)
    except (TypeError, ValueError) as error:
        raise ExtractionError(f"curve is not numeric ({error})") from None

    if vg.ndim != 1 or id.ndim != 1:
        raise ExtractionError("gate voltage and drain current must be 1-D arrays")
    if len(vg) != len(id):
        raise ExtractionError(f"{len(vg)} gate voltages against {len(id)} currents")
    if len(vg) < minimum:
        raise ExtractionError(f"{len(vg)} points, at least {minimum} needed")
    if not np.isfinite(vg).all():
        raise ExtractionError("gate voltage not finite")
    if not np.isfinite(id).all():
        raise ExtractionError("drain current not finite")
    if not (id >= -RESOLUTION).all():
        raise ExtractionError(f"drain current negative at Vg = {vg[np.argmax(~(id >= -RESOLUTION))]:g} V")
    if not (np.diff(vg) > 0).all():
        raise ExtractionError("gate voltage not strictly ascending")
    if not (math.isfinite(vd) and vd > 0):
        raise ExtractionError(f"drain bias {vd} is not a positive number")
    return vg, id, vd


def _positive(value, name: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ExtractionError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ExtractionError(f"{name} {value} is not a positive number")
    return value


def _transconductance(vg: np.ndarray, id: np.ndarray) -> np.ndarray:
    # One derivative for every method: np.gradient, second order in the interior.
    return np.gradient(id, vg)


def _anchored(vg: np.ndarray, gm: np.ndarray, fit, overdrive: float, method: str) -> float:
    # The window runs from the method's own threshold plus the overdrive to the end of the sweep. Series
    # resistance moves the gm peak, and with the kit's strong mobility reduction a window anchored there
    # moves the threshold with it, so the start is solved as a fixed point of the method instead.
    last = len(vg) - MIN_FIT_POINTS
    thresholds: dict[int, float] = {}

    def excess(k: int) -> float:
        if k not in thresholds:
            thresholds[k] = fit(k)
        return thresholds[k] + overdrive - float(vg[k])

    # Bracket the sign change of the excess, from the gm peak. The first step is the fixed-point step, and each
    # later one the secant through the last two starts. A step is no longer than the first one, because the
    # integral function's excess changes sign again a few points from the end of the sweep, and a long secant
    # step could land there.
    k = min(int(np.argmax(gm)), last)
    previous, reach = None, None
    while True:
        rising = excess(k) > 0
        if previous is not None and (excess(previous) > 0) != rising:
            break
        if rising and k == last:
            raise ExtractionError(f"{method} threshold {thresholds[k]:.4f} V plus the {overdrive * 1e3:g} mV "
                                  f"overdrive leaves fewer than {MIN_FIT_POINTS} points to the end of the sweep")
        if not rising and k == 0:
            raise ExtractionError(f"{method} threshold {thresholds[0]:.4f} V plus the {overdrive * 1e3:g} mV "
                                  f"overdrive lies at or below the start of the sweep")
        if previous is None or excess(previous) == excess(k):
            step = int(np.searchsorted(vg, thresholds[k] + overdrive)) - k
        else:
            step = round(excess(k) * (previous - k) / (excess(k) - excess(previous)))
        reach = reach or max(abs(step), 1)
        step = min(max(step, 1), reach) if rising else max(min(step, -1), -reach)
        previous, k = k, min(max(k + step, 0), last)
    low, high = sorted((previous, k))

    # Narrow the bracket to one grid interval, where the excess falls from positive to zero or less
    while high - low > 1:
        crossing = low + excess(low) / (excess(low) - excess(high)) * (high - low)
        middle = min(max(int(crossing), low + 1), high - 1)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    k = high

    # Start where the excess crosses zero, by linear interpolation
    above, below = excess(k - 1), excess(k)
    start = vg[k - 1] + above / (above - below) * (vg[k] - vg[k - 1])
    return float(start - overdrive)


def _inside(value: float, vg: np.ndarray, method: str) -> float:
    if not vg[0] <= value <= vg[-1]:
        raise ExtractionError(f"{method} threshold {value:.4g} V lies outside the sweep ({vg[0]:g} V to {vg[-1]:g} V)")
    return float(value)


def constant_current(vg, id, vd, w_over_l) -> float:
    vg, id, vd = _curve(vg, id, vd, 2)
    target = CURRENT_PER_SQUARE * _positive(w_over_l, "W/L")

    reached = np.nonzero(id >= target)[0]
    if len(reached) == 0:
        raise ExtractionError(f"current never reaches {target:.3g} A (largest {id.max():.3g} A)")
    k = int(reached[0])
    if k == 0:
        if id[0] == target:
            return float(vg[0])
        raise ExtractionError(f"current {id[0]:.3g} A at the first point is already above {target:.3g} A")

    if id[k - 1] <= 0:
        raise ExtractionError(f"current rises from {id[k - 1]:.3g} A to {id[k]:.3g} A in one step at "
                              f"Vg = {vg[k]:g} V")

    # Interpolate Vg linearly in log10(Id) between the bracketing points.
    low, high = math.log10(id[k - 1]), math.log10(id[k])
    fraction = (math.log10(target) - low) / (high - low)
    return float(vg[k - 1] + fraction * (vg[k] - vg[k - 1]))


def linear_extrapolation(vg, id, vd) -> float:
    vg, id, vd = _curve(vg, id, vd, 3)
    gm = _transconductance(vg, id)
    k = int(np.argmax(gm))
    if k == 0 or k == len(vg) - 1:
        raise ExtractionError(f"gm is largest at the end of the sweep (Vg = {vg[k]:g} V), no peak")
    if gm[k] <= 0:
        raise ExtractionError("gm is nowhere positive")
    return _inside(vg[k] - id[k] / gm[k] - vd / 2, vg, "linear-extrapolation")


def second_derivative(vg, id, vd, w_over_l) -> float:
    vg, id, vd = _curve(vg, id, vd, 5)
    try:
        centre = constant_current(vg, id, vd, w_over_l)
    except ExtractionError as error:
        raise ExtractionError(f"no constant-current threshold to centre the window on: {error}") from None

    curvature = np.gradient(_transconductance(vg, id), vg)
    inner = np.arange(1, len(vg) - 1)
    is_peak = (curvature[inner] > curvature[inner - 1]) & (curvature[inner] >= curvature[inner + 1])
    peaks = [int(k) for k in inner[is_peak]
             if abs(vg[k] - centre) <= WINDOW and curvature[k] > 0]
    if not peaks:
        raise ExtractionError(f"no peak of d2Id/dVg2 within {WINDOW * 1e3:.0f} mV of {centre:.4f} V")

    peaks.sort(key=lambda k: curvature[k], reverse=True)
    tallest = peaks[0]
    for other in peaks[1:]:
        if curvature[other] >= (1 - PEAK_RATIO) * curvature[tallest]:
            raise ExtractionError(
                f"two peaks of d2Id/dVg2 within {PEAK_RATIO:.0%} of each other, at {vg[tallest]:.4f} V "
                f"({curvature[tallest]:.4g} A/V2) and {vg[other]:.4f} V ({curvature[other]:.4g} A/V2)")

    # Vertex of the parabola through the peak sample and its neighbours.
    k = tallest
    a, b, _ = np.polyfit(vg[k - 1:k + 2] - vg[k], curvature[k - 1:k + 2], 2)
    if a >= 0:
        return float(vg[k])
    return float(vg[k] - b / (2 * a))


def ratio(vg, id, vd, overdrive=OVERDRIVE) -> float:
    vg, id, vd = _curve(vg, id, vd, MIN_FIT_POINTS)
    overdrive = _positive(overdrive, "overdrive")
    gm = _transconductance(vg, id)

    def fit(k: int) -> float:
        if not (gm[k:] > 0).all():
            raise ExtractionError(f"gm not positive from Vg = {vg[k]:g} V to the end of the sweep")
        slope, intercept = np.polyfit(vg[k:], id[k:] / np.sqrt(gm[k:]), 1)
        if slope <= 0:
            raise ExtractionError(f"Id/sqrt(gm) does not rise with Vg from {vg[k]:g} V (slope {slope:.3g})")
        return -intercept / slope - vd / 2

    return _inside(_anchored(vg, gm, fit, overdrive, "ratio"), vg, "ratio")


def _integral_shape(vgg: np.ndarray, a) -> np.ndarray:
    # With a as a column, one row for each value of a
    return vgg ** 2 / (a - vgg) + 2 * vgg + 2 * a * np.log((a - vgg) / a)


def _integral_slope(vgg: np.ndarray, a: float) -> np.ndarray:
    # Derivative of the shape by a
    return vgg * (2 * a - 3 * vgg) / (a - vgg) ** 2 + 2 * np.log((a - vgg) / a)


class _IntegralFit:
    # The residual of D against the closed form at a trial VT, with 1/K solved exactly. least_squares asks for
    # the residual and then the Jacobian at the same VT, so the shape is kept from one call to the next.

    def __init__(self, window: np.ndarray, d: np.ndarray, vmax: float):
        self.window, self.d, self.vmax = window, d, vmax
        self.top = np.abs(d).max()
        self.at = None

    def _shape(self, vt: float):
        if vt != self.at:
            shape = _integral_shape(self.window, self.vmax - vt)
            self.at, self.shape, self.norm = vt, shape, np.dot(shape, shape)
            self.scale = np.dot(shape, self.d) / self.norm
        return self.shape

    def residual(self, parameters) -> np.ndarray:
        shape = self._shape(float(parameters[0]))
        return (self.scale * shape - self.d) / self.top

    def jacobian(self, parameters) -> np.ndarray:
        vt = float(parameters[0])
        shape = self._shape(vt)
        slope = _integral_slope(self.window, self.vmax - vt)
        scale_slope = (np.dot(slope, self.d) - 2 * self.scale * np.dot(shape, slope)) / self.norm
        # a = Vmax - VT, so the derivative by VT is the negative of that by a.
        return (-(scale_slope * shape + self.scale * slope) / self.top)[:, None]

    def costs(self, trials: np.ndarray) -> np.ndarray:
        # Sum of squared residuals at every trial VT at once
        shapes = _integral_shape(self.window, (self.vmax - trials)[:, None])
        scales = (shapes @ self.d) / np.einsum("ij,ij->i", shapes, shapes)
        return np.sum(((scales[:, None] * shapes - self.d) / self.top) ** 2, axis=1)


def integral_function(vg, id, vd, vmax=None, overdrive=OVERDRIVE) -> float:
    vg, id, vd = _curve(vg, id, vd, MIN_FIT_POINTS)
    overdrive = _positive(overdrive, "overdrive")
    if vmax is None:
        vmax = float(vg[-1])
    else:
        vmax = float(_positive(vmax, "Vmax"))
        matches = np.nonzero(np.isclose(vg, vmax, rtol=0, atol=1e-9))[0]
        if len(matches) == 0:
            raise ExtractionError(f"Vmax {vmax} V is not a gate voltage of the curve")
        vg, id = vg[:matches[0] + 1], id[:matches[0] + 1]
        if len(vg) < MIN_FIT_POINTS:
            raise ExtractionError(f"{len(vg)} points up to Vmax, at least {MIN_FIT_POINTS} needed")

    # Integral function D from Vgg = 0 (Vg = Vmax) downwards.
    # Currents within the resolution give no finite Rm, but they lie below the window and never enter the fit.
    vgg = vmax - vg[::-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        resistance = vd / id[::-1]
        product = resistance * vgg
        content = cumulative_trapezoid(vgg, product, initial=0)
        cocontent = cumulative_trapezoid(product, vgg, initial=0)
        integral = (content - cocontent)[::-1]
    vgg = vgg[::-1]

    # Closed form of D. With Id = K (Vg - VT) Vd the measured Rm = Vd/Id = 1/(K (a - Vgg)) + R, where
    # a = Vmax - VT and R is any series resistance. Integration by parts gives
    #   D = Rm Vgg^2 - 2 * integral from 0 to Vgg of Rm(u) u du,
    # in which R Vgg^2 - 2 R Vgg^2/2 = 0, so R drops out, and with integral of u/(a - u) du = -a ln((a - u)/a) - u,
    #   D = (1/K) [Vgg^2/(a - Vgg) + 2 Vgg + 2 a ln((a - Vgg)/a)].
    # The trapezoidal sums cancel R exactly as well. D is linear in 1/K, so 1/K is solved exactly for each
    # trial VT and the fit runs on VT alone.
    def fit(k: int) -> float:
        d, window = integral[k:], vgg[k:]
        if not np.abs(d).max() > 0:
            raise ExtractionError(f"integral function is zero from Vg = {vg[k]:g} V to Vmax")
        problem = _IntegralFit(window, d, vmax)

        # Start from the best VT on a coarse grid, then refine. VT may go below the sweep in the fit, so that
        # a threshold outside it is reported instead of pinned to the bound.
        lowest, highest = float(vg[0]), float(vg[k])
        bounds = (lowest - (vmax - lowest), highest - 1e-6 * (vmax - lowest))
        grid = np.linspace(*bounds, 81)
        costs = problem.costs(grid)
        if not np.isfinite(costs).any():
            raise ExtractionError("integral-function fit has no finite starting point")
        first = grid[int(np.nanargmin(np.where(np.isfinite(costs), costs, np.nan)))]
        result = least_squares(problem.residual, [first], jac=problem.jacobian, bounds=bounds, xtol=1e-12,
                               ftol=1e-12, gtol=1e-12, max_nfev=200)
        if not result.success:
            raise ExtractionError(f"integral-function fit did not converge: {result.message}")

        vt = float(result.x[0])
        if np.dot(_integral_shape(window, vmax - vt), d) <= 0:
            raise ExtractionError("integral-function fit gives a negative K")
        if not bounds[0] + 1e-9 < vt < bounds[1] - 1e-9:
            raise ExtractionError(f"integral-function VT {vt:.4f} V from the window at {highest:g} V lies on a "
                                  f"bound of the fit")
        return vt - vd / 2

    gm = _transconductance(vg, id)
    return _inside(_anchored(vg, gm, fit, overdrive, "integral-function"), vg, "integral-function")


def extract_all(vg, id, vd, w_over_l, overdrive=OVERDRIVE) -> dict[str, float | ExtractionError]:
    calls = {
        "constant_current": lambda: constant_current(vg, id, vd, w_over_l),
        "linear_extrapolation": lambda: linear_extrapolation(vg, id, vd),
        "second_derivative": lambda: second_derivative(vg, id, vd, w_over_l),
        "ratio": lambda: ratio(vg, id, vd, overdrive),
        "integral_function": lambda: integral_function(vg, id, vd, overdrive=overdrive),
    }
    results = {}
    for method in METHODS:
        try:
            results[method] = calls[method]()
        except ExtractionError as error:
            results[method] = error
    return results


def spread(values: dict[str, float]) -> float:
    if values is None:
        raise ExtractionError("no thresholds given")
    numbers = []
    for method, value in values.items():
        if isinstance(value, ExtractionError):
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ExtractionError(f"{method}: {value!r} is not a threshold")
        if not math.isfinite(value):
            raise ExtractionError(f"{method}: threshold {value} is not finite")
        numbers.append(float(value))
    if len(numbers) < 2:
        raise ExtractionError(f"{len(numbers)} method(s) gave a threshold, at least 2 needed for a spread")
    return max(numbers) - min(numbers)
