import math

import numpy as np

from caswing.model import FORWARD_SHARE, VDS_REFERENCE, Card, charge, ln_softplus, pchip

# Charge-sheet variants of the channel current, measured by model_form.py. The plain charge form is the channel
# of caswing.model.evaluate without its cells' length terms and with the exponential drain term of Eq. (9) that the
# model had when these forms were measured. The variants add the shape, field, bulk and saturation terms below.

SATURATION_SHARE = 0.01

# Drain voltage over which the drain parts of the shape terms saturate (V)
DRAIN_SPREAD = 0.3

# Shape terms that follow source-bulk bias, drain bias and width, all zero unless a fit frees them
FIELD_TERMS = ("mue", "eta", "themu")
SHAPE_TERMS = ("dcharge_body", "ec_body", "ec_drain", "ec_width", "coulomb_body", "coulomb_drain", "coulomb_width")

# Share of the swing's bulk-charge factor taken from the body (bulk_share) and the body coefficient of it
BULK_TERMS = ("bulk_share", "bulk_gamma")

# Share of PSP's velocity-saturation law, (1 + sqrt(1 + 2 x^2)) / 2, taken in place of 1 + x
SATURATION_TERMS = ("saturation_sharp",)
SATURATION_STEPS = 4

OWN = ("theta1body", "coulomb", "cbulk", "dcharge", "dwidth", "v1body")
UNUSED = ("a", "knee")


def drain_current(card: Card, vgs, vds, vsb, length, width, shift=0.0, swing_scale=1.0, factor_scale=1.0) -> np.ndarray:
    """Channel current; shift, swing_scale and factor_scale move Vth, n and the current factor point by point."""
    p = card.values
    vgs, vds, vsb, length, width = np.broadcast_arrays(*(np.asarray(v, float) for v in
                                                         (vgs, vds, vsb, length, width)))
    vt = card.thermal_voltage
    leff = length - p["dl"]

    # The knotted terms are taken once for each distinct length, since a sweep holds only a few.
    distinct, where = np.unique(length, return_inverse=True)
    where = where.reshape(length.shape)

    # Threshold, Eq. (9)
    vth0 = pchip(card.lengths, card.vth0, distinct)[where]
    # A forward source-bulk bias is held at this share of phi in the root, which keeps it real; it lies far
    # beyond any bias that a cell reaches.
    depletion = np.sqrt(p["phi"] + np.maximum(vsb, -FORWARD_SHARE * p["phi"])) - math.sqrt(p["phi"])
    sigma = (p["r0"] + p["r1"] * depletion) * leff ** (-p["m"]) * (1 + p["dwidth"] / width)
    v1 = p["v1"] * (1 + p["v1body"] * depletion)
    drain = sigma * v1 * (np.exp(-VDS_REFERENCE / v1) - np.exp(-vds / v1))
    static = vth0 + p["wvth"] / width + p["gamma"] * depletion + shift

    # Swing, Eq. (8) and (6)
    n_bias = (p["n0"] + p["a1"] * np.exp(-leff / p["l0"]) * (p["a2"] + vds)) / (1 + p["nbody"] * depletion)
    n_bias = n_bias * (1 + p["nwidth"] / width) * swing_scale

    def swing(vth):
        # Gate term (our own). PSP's swing widens in deep subthreshold as the surface potential falls, so n
        # rises with the gate voltage below threshold, taken smoothly over a thermal voltage.
        below = vt * np.logaddexp(0.0, (vth - vgs) / vt)
        return n_bias * (1 + p["ngate"] * below)

    # Source charge (our own, in place of Eq. (5)). The charge-sheet relation 2q + ln q = (Vgs - Vth) / (n Vt)
    # takes the current through moderate inversion, where Eq. (5) misses PSP by 8 to 10% on a single curve.
    vth = static - drain
    n = swing(vth)
    qs = charge((vgs - vth) / (n * vt))

    # Charge term (our own). The drain lowers the barrier less once the channel holds charge, so the drain
    # term falls with the source charge, taken from a first pass at the full drain term.
    saturating = 1 - np.exp(-vds / DRAIN_SPREAD)
    dcharge = p["dcharge"] * (1 + p.get("dcharge_body", 0.0) * depletion)
    vth = static - drain / (1 + dcharge * qs)
    n = swing(vth)
    qs = charge((vgs - vth) / (n * vt))
    vgte = 2 * n * vt * qs

    # Bulk-charge factor. As in PSP, the swing beyond the body factor (interface traps, short-channel swing)
    # widens the thermal voltage of the charge relation and leaves the body factor alpha, which sets the drain
    # charge in strong inversion, at 1 + g / (2 sqrt(phi + Vsb)). A share of 0 gives alpha = n.
    root_body = np.sqrt(p["phi"] + np.maximum(vsb, -FORWARD_SHARE * p["phi"]))
    alpha = n + p.get("bulk_share", 0.0) * (1 + p.get("bulk_gamma", 0.0) / (2 * root_body) - n)
    thermal = vt * n / alpha

    # Drain charge at which velocity saturation caps the current, where (q^2 + q) falls over 1 + lam (qs - qd)
    # peaks. Its positive part is taken over 1% of qs, so that the cap fades out smoothly where it is negative.
    field = leff * p["ec"] * (1 + p.get("ec_body", 0.0) * depletion + p.get("ec_drain", 0.0) * saturating
                              + p.get("ec_width", 0.0) / width)
    lam = 2 * thermal / field
    total = 2 * qs + 1
    qdsat = qs - total / (1 + np.sqrt(1 + lam * total))

    # Velocity-saturation factor G(x), x = lam (qs - qd). PSP's law sets in quadratically, so that the cap acts
    # later near threshold and harder in strong inversion. The drain charge at which the current peaks, where
    # h = (2 qd + 1) G - lam F G' is nil, is found by Newton steps from the cap of the law 1 + x. h rises with
    # qd, since h' = 2 G + lam^2 F G''.
    sharp = p.get("saturation_sharp", 0.0)

    def saturation(x):
        root = np.sqrt(1 + 2 * x * x)
        return ((1 - sharp) * (1 + x) + sharp * 0.5 * (1 + root), (1 - sharp) + sharp * x / root,
                sharp / root ** 3)

    if sharp > 0:
        for _ in range(SATURATION_STEPS):
            g, slope, curvature = saturation(lam * (qs - qdsat))
            sheet = qs * qs + qs - qdsat * qdsat - qdsat
            peak = (2 * qdsat + 1) * g - lam * sheet * slope
            qdsat = np.minimum(qdsat - peak / (2 * g + lam * lam * sheet * curvature), qs)
    spread = SATURATION_SHARE * qs
    ln_qdsat = np.log(spread) + ln_softplus(qdsat / spread)
    vdsat = thermal * (2 * (qs - np.exp(ln_qdsat)) + np.log(qs) - ln_qdsat)

    # Smooth effective drain voltage. Vds / (1 + (Vds/Vdsat)^s)^(1/s) is taken in logarithms, since
    # (Vds/Vdsat)^s overflows.
    smoothing = p["smoothing"]
    conducting = vds > 0
    ratio = np.log(np.where(conducting, vds, 1.0)) - np.log(vdsat)
    vdsx = np.where(conducting, vds * np.exp(-np.logaddexp(0.0, smoothing * ratio) / smoothing), 0.0)
    qd = charge((vgs - vth) / (n * vt) - vdsx / thermal)
    vgtd = 2 * alpha * thermal * qd

    # Effective mobility, with its drain share, length, body and Coulomb terms (our own). Coulomb scattering
    # lowers the mobility near threshold until the inversion charge screens the depletion charge.
    field_charge = vgte - p["mobility_share"] * 0.5 * (vgte - vgtd)
    theta1 = p["theta1"] + p["theta1l"] / leff + p["theta1body"] * depletion
    theta2 = p["theta2"] + p["theta2l"] / leff
    bulk = p["cbulk"] * np.sqrt(p["phi"] + np.maximum(vsb, -FORWARD_SHARE * p["phi"]))
    strength = p["coulomb"] * (1 + p.get("coulomb_body", 0.0) * depletion + p.get("coulomb_drain", 0.0) * saturating
                               + p.get("coulomb_width", 0.0) / width)
    coulomb = strength * (bulk / (bulk + field_charge)) ** 2
    # With the field term on, the mobility falls with the effective field of the depletion and inversion
    # charges, (mue (bulk + eta Q))^themu, as in surface-potential models, in place of the theta terms.
    if p.get("mue", 0.0) > 0:
        effective = p["mue"] * (bulk + p["eta"] * field_charge)
        reduction = effective ** p["themu"]
    else:
        reduction = theta1 * field_charge + theta2 * field_charge ** 2
    mobility = 1 / (1 + reduction + coulomb)
    kp = np.exp(pchip(card.lengths, np.log(card.kp), distinct))[where]
    factor = factor_scale * kp * mobility * (width + p["wbeta"]) / leff / (1 + p["kbody"] * depletion)

    # Drain current, Eq. (1) in charges: drift and diffusion, over the velocity-saturation factor, with
    # channel-length modulation and Rds in series as Ids0 / (1 + Rds Ids0 / Vdsx)
    ld = p["ld"]
    modulation = 1 + (ld / leff) * np.log1p((vds - vdsx) / (ld * p["ec"]))
    sheet = 2 * alpha * thermal * thermal * (qs * qs + qs - qd * qd - qd)
    channel = factor * sheet / saturation(lam * (qs - qd))[0] * modulation
    conductance = channel / np.where(conducting, vdsx, 1.0)
    resistance = p["rds"] / (width + p["wbeta"])
    current = np.where(conducting, channel / (1 + resistance * conductance), 0.0)

    return current
