// Single-equation MOS model of caswing, the channel current of caswing/model.py (model.evaluate), term for
// term. The card writer (caswing/veriloga.py) gives every parameter below except the instance ones. The drain
// leakage of caswing/leakage.py comes from caswing_leakage.vams, which lies beside this file.

`include "disciplines.vams"

// Vt is taken from the fit's temperature with SciPy's constants, so that the current is model.py's whatever
// the simulator's temperature.
`define BOLTZMANN 1.380649e-23
`define CHARGE 1.602176634e-19
`define ZERO_CELSIUS 273.15

// Vth0 is the threshold at this drain bias, as in model.VDS_REFERENCE.
`define VDS_REFERENCE 0.05

// Knot lengths are text on the card, so a length this far outside an end knot (in ln L) is taken as on it.
`define KNOT_EDGE 1e-9

// A source-bulk forward bias is held at this share of phi in the body term's square root, which keeps the root
// real; it lies far beyond any bias that a cell reaches.
`define FORWARD_SHARE 0.9

// Newton steps on ln q for the inversion charge, and the floor of 2q + ln q, as model.CHARGE_STEPS and
// model.CHARGE_FLOOR
`define CHARGE_STEPS 4
`define CHARGE_FLOOR -100

// The drain charge at saturation is held positive over this share of the source charge.
`define SATURATION_SHARE 0.01

// Width (um) and drain bias (V) about which the cells' length terms are taken, as model.WIDTH_REFERENCE and
// model.DRAIN_SCALE
`define WIDTH_REFERENCE 1.0
`define DRAIN_SCALE 1.2

// One knot of the four cubics in ln L: its length (um), Vth0 (V), current factor (A/V^2), drain slope of ln n
// and logarithm of the drain term's factor, with the slopes in ln L of each (of ln(current factor) for the current
// factor) that model.pchip_slopes gives.
`define KNOT_PARAMETERS(length, vth, vth_slope, kp, kp_slope, nd, nd_slope, dibl, dibl_slope) \
    parameter real length = 1 from (0:inf); \
    parameter real vth = 0; \
    parameter real vth_slope = 0; \
    parameter real kp = 1 from (0:inf); \
    parameter real kp_slope = 0; \
    parameter real nd = 0; \
    parameter real nd_slope = 0; \
    parameter real dibl = 0; \
    parameter real dibl_slope = 0;

// Knot j becomes the upper end of the interval while ln L lies beyond the present upper end.
`define KNOT_NEXT(j, length, vth, vth_slope, kp, kp_slope, nd, nd_slope, dibl, dibl_slope) \
    if (knots > j && at > x_upper) begin \
        x_lower = x_upper; vth_lower = vth_upper; vth_slope_lower = vth_slope_upper; \
        kp_lower = kp_upper; kp_slope_lower = kp_slope_upper; \
        nd_lower = nd_upper; nd_slope_lower = nd_slope_upper; \
        dibl_lower = dibl_upper; dibl_slope_lower = dibl_slope_upper; \
        x_upper = ln(length); vth_upper = vth; vth_slope_upper = vth_slope; \
        kp_upper = ln(kp); kp_slope_upper = kp_slope; \
        nd_upper = nd; nd_slope_upper = nd_slope; \
        dibl_upper = dibl; dibl_slope_upper = dibl_slope; \
    end

module caswing_mos(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // Instance, as the kit's netlists give them (w and l in metres)
    (*type="instance"*) parameter real w = 1e-6 from (0:inf);
    (*type="instance"*) parameter real l = 1e-6 from (0:inf);
    (*type="instance"*) parameter integer ng = 1 from [1:inf);
    (*type="instance"*) parameter real as = 0 from [0:inf);
    (*type="instance"*) parameter real ad = 0 from [0:inf);
    (*type="instance"*) parameter real ps = 0 from [0:inf);
    (*type="instance"*) parameter real pd = 0 from [0:inf);

    // Device type and the fit's temperature (C)
    parameter integer type = 1 from [-1:1] exclude 0;
    parameter real tfit = 25 from (-273.15:inf);

    // Knots in length, at most 12
    parameter integer knots = 2 from [2:12];
    `KNOT_PARAMETERS(length0, vth0_0, vth0_slope0, kp0, kp_slope0, ndrain0, ndrain_slope0, dibl0, dibl_slope0)
    `KNOT_PARAMETERS(length1, vth0_1, vth0_slope1, kp1, kp_slope1, ndrain1, ndrain_slope1, dibl1, dibl_slope1)
    `KNOT_PARAMETERS(length2, vth0_2, vth0_slope2, kp2, kp_slope2, ndrain2, ndrain_slope2, dibl2, dibl_slope2)
    `KNOT_PARAMETERS(length3, vth0_3, vth0_slope3, kp3, kp_slope3, ndrain3, ndrain_slope3, dibl3, dibl_slope3)
    `KNOT_PARAMETERS(length4, vth0_4, vth0_slope4, kp4, kp_slope4, ndrain4, ndrain_slope4, dibl4, dibl_slope4)
    `KNOT_PARAMETERS(length5, vth0_5, vth0_slope5, kp5, kp_slope5, ndrain5, ndrain_slope5, dibl5, dibl_slope5)
    `KNOT_PARAMETERS(length6, vth0_6, vth0_slope6, kp6, kp_slope6, ndrain6, ndrain_slope6, dibl6, dibl_slope6)
    `KNOT_PARAMETERS(length7, vth0_7, vth0_slope7, kp7, kp_slope7, ndrain7, ndrain_slope7, dibl7, dibl_slope7)
    `KNOT_PARAMETERS(length8, vth0_8, vth0_slope8, kp8, kp_slope8, ndrain8, ndrain_slope8, dibl8, dibl_slope8)
    `KNOT_PARAMETERS(length9, vth0_9, vth0_slope9, kp9, kp_slope9, ndrain9, ndrain_slope9, dibl9, dibl_slope9)
    `KNOT_PARAMETERS(length10, vth0_10, vth0_slope10, kp10, kp_slope10, ndrain10, ndrain_slope10, dibl10, dibl_slope10)
    `KNOT_PARAMETERS(length11, vth0_11, vth0_slope11, kp11, kp_slope11, ndrain11, ndrain_slope11, dibl11, dibl_slope11)

    // Slopes in ln L of the cells' length taper (model.cell_taper) at the first two knots. The taper is 1 at
    // the first knot and 0 at the others, so its slopes from the third knot on are zero.
    parameter real taper_slope0 = 0;
    parameter real taper_slope1 = 0;

    // Scalars of model.SCALARS, in its units (um, V, A, ohm). The length exponent m of Eq. (9) is named lexp
    // here, since ngspice takes a module parameter named m as its instance multiplier.
    parameter real theta1 = 0;
    parameter real theta2 = 0;
    parameter real ec = 1 from (0:inf);
    parameter real ld = 1 from (0:inf);
    parameter real rds = 0;
    parameter real dl = 0;
    parameter real n0 = 1;
    parameter real a1 = 0;
    parameter real a2 = 0;
    parameter real l0 = 1 from (0:inf);
    parameter real r0 = 0;
    parameter real r1 = 0;
    parameter real lexp = 0;
    parameter real smoothing = 1 from (0:inf);
    parameter real v1 = 1 from (0:inf);
    parameter real gamma = 0;
    parameter real phi = 1 from (0:inf);
    parameter real ngate = 0;
    parameter real nwidth = 0;
    parameter real nbody = 0;
    parameter real kbody = 0;
    parameter real wvth = 0;
    parameter real wbeta = 0;
    parameter real mobility_share = 0;
    parameter real theta1l = 0;
    parameter real theta2l = 0;
    parameter real theta1body = 0;
    parameter real coulomb = 0;
    parameter real cbulk = 1 from (0:inf);
    parameter real dcharge = 0;
    parameter real dwidth = 0;
    parameter real v1body = 0;

    // Cells' length terms of model.CELLS: coefficients of 1, w, s, d, ww, ss, dd, ws, wd and sd on the threshold
    // shift and the swing, and of 1, w, s, ww, ss and ws on the current factor, Coulomb strength and field
    // Cells' length values of the twinned scalars (model.TWINS)
    parameter real theta1_cells = 0;
    parameter real theta2_cells = 0;
    parameter real ec_cells = 0;
    parameter real ld_cells = 0;
    parameter real rds_cells = 0;
    parameter real smoothing_cells = 0;
    parameter real r0_cells = 0;
    parameter real r1_cells = 0;
    parameter real v1_cells = 0;
    parameter real ngate_cells = 0;
    parameter real mobility_share_cells = 0;
    parameter real theta1body_cells = 0;
    parameter real cbulk_cells = 0;
    parameter real coulomb_cells = 0;
    parameter real dcharge_cells = 0;
    parameter real dwidth_cells = 0;
    parameter real v1body_cells = 0;

    parameter real cells_shift_1 = 0;
    parameter real cells_shift_w = 0;
    parameter real cells_shift_s = 0;
    parameter real cells_shift_d = 0;
    parameter real cells_shift_ww = 0;
    parameter real cells_shift_ss = 0;
    parameter real cells_shift_dd = 0;
    parameter real cells_shift_ws = 0;
    parameter real cells_shift_wd = 0;
    parameter real cells_shift_sd = 0;

    parameter real cells_swing_1 = 0;
    parameter real cells_swing_w = 0;
    parameter real cells_swing_s = 0;
    parameter real cells_swing_d = 0;
    parameter real cells_swing_ww = 0;
    parameter real cells_swing_ss = 0;
    parameter real cells_swing_dd = 0;
    parameter real cells_swing_ws = 0;
    parameter real cells_swing_wd = 0;
    parameter real cells_swing_sd = 0;

    parameter real cells_factor_1 = 0;
    parameter real cells_factor_w = 0;
    parameter real cells_factor_s = 0;
    parameter real cells_factor_d = 0;
    parameter real cells_factor_ww = 0;
    parameter real cells_factor_ss = 0;
    parameter real cells_factor_ws = 0;
    parameter real cells_factor_wd = 0;
    parameter real cells_factor_sd = 0;

    parameter real cells_coulomb_1 = 0;
    parameter real cells_coulomb_w = 0;
    parameter real cells_coulomb_s = 0;
    parameter real cells_coulomb_d = 0;
    parameter real cells_coulomb_ww = 0;
    parameter real cells_coulomb_ss = 0;
    parameter real cells_coulomb_ws = 0;
    parameter real cells_coulomb_wd = 0;
    parameter real cells_coulomb_sd = 0;

    parameter real cells_field_1 = 0;
    parameter real cells_field_w = 0;
    parameter real cells_field_s = 0;
    parameter real cells_field_d = 0;
    parameter real cells_field_ww = 0;
    parameter real cells_field_ss = 0;
    parameter real cells_field_ws = 0;
    parameter real cells_field_wd = 0;
    parameter real cells_field_sd = 0;

    parameter real cells_smoothing_1 = 0;
    parameter real cells_smoothing_w = 0;
    parameter real cells_smoothing_s = 0;
    parameter real cells_smoothing_d = 0;
    parameter real cells_smoothing_ww = 0;
    parameter real cells_smoothing_ss = 0;
    parameter real cells_smoothing_ws = 0;
    parameter real cells_smoothing_wd = 0;
    parameter real cells_smoothing_sd = 0;

    // Drain leakage coefficients, with their analog functions and macros
    `include "caswing_leakage.vams"

    // ln(1 + e) for 0 <= e <= 1; Verilog-A has no log1p, and ln(1 + e) loses e's digits when e is small.
    analog function real log_one_plus;
        input e;
        real e;
        begin
            if (e < 1e-3)
                log_one_plus = e * (1 - e * (1.0 / 2 - e * (1.0 / 3 - e / 4)));
            else
                log_one_plus = ln(1 + e);
        end
    endfunction

    // ln(1 + exp(x)), numpy's logaddexp(0, x), as a maximum plus a term that cannot overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + log_one_plus(exp(-x));
            else
                softplus = log_one_plus(exp(x));
        end
    endfunction

    // ln(softplus(x)), which stays finite where exp(x) underflows
    analog function real ln_softplus;
        input x;
        real x;
        begin
            if (x < -40)
                ln_softplus = x;
            else
                ln_softplus = ln(softplus(x));
        end
    endfunction

    // Normalized inversion charge q with 2q + ln q = v (model.charge)
    analog function real charge;
        input v;
        real v;
        real x, y, e;
        integer step;
        begin
            x = max(v, `CHARGE_FLOOR);
            y = ln(0.5 * softplus(x));
            for (step = 0; step < `CHARGE_STEPS; step = step + 1) begin
                e = exp(y);
                y = y - (2 * e + y - x) / (2 * e + 1);
            end
            charge = exp(y);
        end
    endfunction

    // One quantity of the cells' length terms before the taper (model.cell_terms), from its coefficients of 1, w,
    // s, d, ww, ss, dd, ws, wd and sd, summed in that order
    analog function real cell_polynomial;
        input c1, cw, cs, cd, cww, css, cdd, cws, cwd, csd, w_basis, s_basis, d_basis;
        real c1, cw, cs, cd, cww, css, cdd, cws, cwd, csd, w_basis, s_basis, d_basis;
        begin
            cell_polynomial = c1 + cw * w_basis + cs * s_basis + cd * d_basis + cww * (w_basis * w_basis)
                + css * (s_basis * s_basis) + cdd * (d_basis * d_basis) + cws * (w_basis * s_basis)
                + cwd * (w_basis * d_basis) + csd * (s_basis * d_basis);
        end
    endfunction

    real vt, length, width, leff, at;
    real x_lower, x_upper, vth_lower, vth_upper, vth_slope_lower, vth_slope_upper;
    real kp_lower, kp_upper, kp_slope_lower, kp_slope_upper;
    real nd_lower, nd_upper, nd_slope_lower, nd_slope_upper, dibl_lower, dibl_upper, dibl_slope_lower, dibl_slope_upper;
    real h, t, h00, h10, h01, h11, vth0, kp, ndrain, dibl, taper;
    real theta1_at, theta2_at, ec_at, ld_at, rds_at, smoothing_at, r0_at, r1_at, v1_at, ngate_at, mobility_share_at,
        theta1body_at, cbulk_at, dcharge_at, dwidth_at, v1body_at, coulomb_at;
    real vds_device, vgs, vds, vsb, reversed;
    real weight, share, current_set, ln_current;
    integer which, vanished;
    real body_root, depletion, width_basis, drain_basis;
    real cell_shift, cell_swing, cell_factor, cell_coulomb, cell_field, cell_smoothing, smoothing_cell;
    real sigma, v1_body, drain, static, n_bias, vth, below, n, qs, vgte;
    real field, lam, total, qdsat, spread, ln_qdsat, vdsat, ratio, vdsx, qd, vgtd;
    real field_charge, theta1_total, theta2_total, bulk, scattering, mobility, factor;
    real modulation, sheet, channel, conductance, resistance, current;
    real vgd_drain, vdb_drain, drain_area, drain_perimeter;
    real vgs_source, vsb_source, source_area, source_perimeter;

    analog begin
        vt = `BOLTZMANN * (tfit + `ZERO_CELSIUS) / `CHARGE;

        // Finger length and width in um; each of the ng fingers carries the current of its own width.
        length = l * 1e6;
        width = w * 1e6 / ng;
        leff = length - dl;

        // Knot interval holding ln L, which must lie within the knots
        at = ln(length);
        x_lower = ln(length0); vth_lower = vth0_0; vth_slope_lower = vth0_slope0;
        kp_lower = ln(kp0); kp_slope_lower = kp_slope0;
        nd_lower = ndrain0; nd_slope_lower = ndrain_slope0; dibl_lower = dibl0; dibl_slope_lower = dibl_slope0;
        x_upper = ln(length1); vth_upper = vth0_1; vth_slope_upper = vth0_slope1;
        kp_upper = ln(kp1); kp_slope_upper = kp_slope1;
        nd_upper = ndrain1; nd_slope_upper = ndrain_slope1; dibl_upper = dibl1; dibl_slope_upper = dibl_slope1;
        `KNOT_NEXT(2, length2, vth0_2, vth0_slope2, kp2, kp_slope2, ndrain2, ndrain_slope2, dibl2, dibl_slope2)
        `KNOT_NEXT(3, length3, vth0_3, vth0_slope3, kp3, kp_slope3, ndrain3, ndrain_slope3, dibl3, dibl_slope3)
        `KNOT_NEXT(4, length4, vth0_4, vth0_slope4, kp4, kp_slope4, ndrain4, ndrain_slope4, dibl4, dibl_slope4)
        `KNOT_NEXT(5, length5, vth0_5, vth0_slope5, kp5, kp_slope5, ndrain5, ndrain_slope5, dibl5, dibl_slope5)
        `KNOT_NEXT(6, length6, vth0_6, vth0_slope6, kp6, kp_slope6, ndrain6, ndrain_slope6, dibl6, dibl_slope6)
        `KNOT_NEXT(7, length7, vth0_7, vth0_slope7, kp7, kp_slope7, ndrain7, ndrain_slope7, dibl7, dibl_slope7)
        `KNOT_NEXT(8, length8, vth0_8, vth0_slope8, kp8, kp_slope8, ndrain8, ndrain_slope8, dibl8, dibl_slope8)
        `KNOT_NEXT(9, length9, vth0_9, vth0_slope9, kp9, kp_slope9, ndrain9, ndrain_slope9, dibl9, dibl_slope9)
        `KNOT_NEXT(10, length10, vth0_10, vth0_slope10, kp10, kp_slope10, ndrain10, ndrain_slope10, dibl10, dibl_slope10)
        `KNOT_NEXT(11, length11, vth0_11, vth0_slope11, kp11, kp_slope11, ndrain11, ndrain_slope11, dibl11, dibl_slope11)
        if (at < ln(length0) - `KNOT_EDGE)
            $fatal(0, "caswing_mos: length %g um is below the shortest fitted length %g um", length, length0);
        if (at > x_upper + `KNOT_EDGE)
            $fatal(0, "caswing_mos: length %g um is above the longest fitted length %g um", length,
                   exp(x_upper));
        at = min(max(at, x_lower), x_upper);

        // Vth0, the current factor and the drain terms, monotone cubics in ln L (model.pchip)
        h = x_upper - x_lower;
        t = (at - x_lower) / h;
        h00 = (1 + 2 * t) * (1 - t) * (1 - t);
        h10 = t * (1 - t) * (1 - t);
        h01 = t * t * (3 - 2 * t);
        h11 = t * t * (t - 1);
        vth0 = h00 * vth_lower + h10 * h * vth_slope_lower + h01 * vth_upper + h11 * h * vth_slope_upper;
        kp = exp(h00 * kp_lower + h10 * h * kp_slope_lower + h01 * kp_upper + h11 * h * kp_slope_upper);
        ndrain = h00 * nd_lower + h10 * h * nd_slope_lower + h01 * nd_upper + h11 * h * nd_slope_upper;
        dibl = h00 * dibl_lower + h10 * h * dibl_slope_lower + h01 * dibl_upper + h11 * h * dibl_slope_upper;

        // Taper of the cells' length terms, the same cubic of 1 at the first knot and 0 at the others. Beyond the
        // second knot both ends of the interval have value and slope zero, and so has the taper.
        if (x_lower > ln(length0))
            taper = 0;
        else
            taper = h00 + h10 * h * taper_slope0 + h11 * h * taper_slope1;

        // Biases in the device's own sense; with Vds < 0 drain and source exchange.
        vds_device = type * V(d, s);
        if (vds_device >= 0) begin
            vgs = type * V(g, s);
            vds = vds_device;
            vsb = type * V(s, b);
            reversed = 0;
        end else begin
            vgs = type * V(g, d);
            vds = -vds_device;
            vsb = type * V(d, b);
            reversed = 1;
        end

        // The cells' length set alone at the first knot, the scalars alone from the second knot on, and between
        // them the logarithms of both sets' currents blended by the taper (model.evaluate)
        current = 0;
        ln_current = 0;
        vanished = 0;
        for (which = 0; which < 2; which = which + 1) begin
            weight = which;
            share = which ? taper : 1 - taper;
            if (share > 0) begin
                // Twinned scalars, the cells' length values in the cells' set (model.blended)
                theta1_at = weight * theta1_cells + (1 - weight) * theta1;
                theta2_at = weight * theta2_cells + (1 - weight) * theta2;
                ec_at = weight * ec_cells + (1 - weight) * ec;
                ld_at = weight * ld_cells + (1 - weight) * ld;
                rds_at = weight * rds_cells + (1 - weight) * rds;
                smoothing_at = weight * smoothing_cells + (1 - weight) * smoothing;
                r0_at = weight * r0_cells + (1 - weight) * r0;
                r1_at = weight * r1_cells + (1 - weight) * r1;
                v1_at = weight * v1_cells + (1 - weight) * v1;
                ngate_at = weight * ngate_cells + (1 - weight) * ngate;
                mobility_share_at = weight * mobility_share_cells + (1 - weight) * mobility_share;
                theta1body_at = weight * theta1body_cells + (1 - weight) * theta1body;
                cbulk_at = weight * cbulk_cells + (1 - weight) * cbulk;
                coulomb_at = weight * coulomb_cells + (1 - weight) * coulomb;
                dcharge_at = weight * dcharge_cells + (1 - weight) * dcharge;
                dwidth_at = weight * dwidth_cells + (1 - weight) * dwidth;
                v1body_at = weight * v1body_cells + (1 - weight) * v1body;

                // Cells' length terms, each a second-order polynomial in w, s and d, in the cells' set
                body_root = sqrt(phi + max(vsb, -`FORWARD_SHARE * phi));
                depletion = body_root - sqrt(phi);
                width_basis = 1 / width - 1 / `WIDTH_REFERENCE;
                drain_basis = vds / `DRAIN_SCALE;
                cell_shift = weight * cell_polynomial(cells_shift_1, cells_shift_w, cells_shift_s, cells_shift_d,
                    cells_shift_ww, cells_shift_ss, cells_shift_dd, cells_shift_ws, cells_shift_wd, cells_shift_sd,
                    width_basis, depletion, drain_basis);
                cell_swing = weight * cell_polynomial(cells_swing_1, cells_swing_w, cells_swing_s, cells_swing_d,
                    cells_swing_ww, cells_swing_ss, cells_swing_dd, cells_swing_ws, cells_swing_wd, cells_swing_sd,
                    width_basis, depletion, drain_basis);
                cell_factor = weight * cell_polynomial(cells_factor_1, cells_factor_w, cells_factor_s,
                    cells_factor_d, cells_factor_ww, cells_factor_ss, 0, cells_factor_ws,
                    cells_factor_wd, cells_factor_sd, width_basis, depletion, drain_basis);
                cell_coulomb = weight * cell_polynomial(cells_coulomb_1, cells_coulomb_w, cells_coulomb_s,
                    cells_coulomb_d, cells_coulomb_ww, cells_coulomb_ss, 0, cells_coulomb_ws,
                    cells_coulomb_wd, cells_coulomb_sd, width_basis, depletion, drain_basis);
                cell_field = weight * cell_polynomial(cells_field_1, cells_field_w, cells_field_s, cells_field_d,
                    cells_field_ww, cells_field_ss, 0, cells_field_ws, cells_field_wd, cells_field_sd,
                    width_basis, depletion, drain_basis);
                cell_smoothing = weight * cell_polynomial(cells_smoothing_1, cells_smoothing_w, cells_smoothing_s,
                    cells_smoothing_d, cells_smoothing_ww, cells_smoothing_ss, 0, cells_smoothing_ws,
                    cells_smoothing_wd, cells_smoothing_sd, width_basis, depletion, drain_basis);

                // Threshold, Eq. (9), with the saturating drain term, body, width and cells' length terms, and the
                // knotted drain terms in the scalars' set (model._drain_knots)
                sigma = (r0_at + r1_at * depletion) * pow(leff, -lexp) * (1 + dwidth_at / width)
                        * exp((1 - weight) * dibl);
                v1_body = v1_at * (1 + v1body_at * depletion);
                drain = sigma * v1_body * ln((1 + vds / v1_body) / (1 + `VDS_REFERENCE / v1_body));
                static = vth0 + wvth / width + gamma * depletion + cell_shift;

                // Swing, Eq. (8) and (6), with the body, width and cells' length terms
                n_bias = (n0 + a1 * exp(-leff / l0) * (a2 + vds)) / (1 + nbody * depletion) * (1 + nwidth / width)
                         * exp(cell_swing + (1 - weight) * ndrain * (vds - `VDS_REFERENCE) / `DRAIN_SCALE);

                // Source charge from a first pass at the full drain term, then the drain term that falls with it. The
                // gate term raises n below threshold.
                vth = static - drain;
                below = vt * softplus((vth - vgs) / vt);
                n = n_bias * (1 + ngate_at * below);
                qs = charge((vgs - vth) / (n * vt));
                vth = static - drain / (1 + dcharge_at * qs);
                below = vt * softplus((vth - vgs) / vt);
                n = n_bias * (1 + ngate_at * below);
                qs = charge((vgs - vth) / (n * vt));
                vgte = 2 * n * vt * qs;

                // Drain charge where velocity saturation caps the current, its positive part over 1% of qs
                field = leff * ec_at * exp(cell_field);
                lam = 2 * vt / field;
                total = 2 * qs + 1;
                qdsat = qs - total / (1 + sqrt(1 + lam * total));
                spread = `SATURATION_SHARE * qs;
                ln_qdsat = ln(spread) + ln_softplus(qdsat / spread);
                vdsat = vt * (2 * (qs - exp(ln_qdsat)) + ln(qs) - ln_qdsat);

                // Smooth effective drain voltage, Vds / (1 + (Vds / Vdsat)^s)^(1/s) in logarithms
                if (vds > 0) begin
                    ratio = ln(vds) - ln(vdsat);
                    smoothing_cell = smoothing_at * exp(cell_smoothing);
                    vdsx = vds * exp(-softplus(smoothing_cell * ratio) / smoothing_cell);
                end else
                    vdsx = 0;
                qd = charge((vgs - vth) / (n * vt) - vdsx / vt);
                vgtd = 2 * n * vt * qd;

                // Effective mobility with its drain share, length, body and Coulomb terms
                field_charge = vgte - mobility_share_at * 0.5 * (vgte - vgtd);
                theta1_total = theta1_at + theta1l / leff + theta1body_at * depletion;
                theta2_total = theta2_at + theta2l / leff;
                bulk = cbulk_at * body_root;
                scattering = coulomb_at * exp(cell_coulomb) * pow(bulk / (bulk + field_charge), 2);
                mobility = 1 / (1 + theta1_total * field_charge + theta2_total * field_charge * field_charge
                                + scattering);
                factor = kp * exp(cell_factor) * mobility * (width + wbeta) / leff / (1 + kbody * depletion);

                // Drain current, Eq. (1) in charges, with channel-length modulation and Rds in series
                modulation = 1 + (ld_at / leff) * ln(1 + (vds - vdsx) / (ld_at * ec_at));
                sheet = 2 * n * vt * vt * (qs * qs + qs - qd * qd - qd);
                channel = factor * sheet / (1 + lam * (qs - qd)) * modulation;
                if (vds > 0) begin
                    conductance = channel / vdsx;
                    resistance = rds_at / (width + wbeta);
                    current_set = channel / (1 + resistance * conductance);
                end else
                    current_set = 0;

                if (share == 1)
                    current = current_set;
                else if (current_set > 0)
                    ln_current = ln_current + share * ln(current_set);
                else
                    vanished = 1;
            end
        end
        if (taper > 0 && taper < 1 && !vanished)
            current = exp(ln_current);

        I(d, s) <+ type * ng * (reversed ? -current : current);

        // Drain leakage of each finger at the drain's own Vgd and Vdb, whichever way the channel conducts
        // (leakage.parts). The junction current and GIDL flow from drain to bulk, and the overlap current from
        // drain to gate. An instance without ad or pd takes the kit's drain, as its subcircuit sets AD and PD
        // from w and ng.
        vgd_drain = type * V(g, d);
        vdb_drain = type * V(d, b);
        drain_area = ad > 0 ? ad * 1e12 / ng : leakage_kit_area(w * 1e6, ng);
        drain_perimeter = pd > 0 ? pd * 1e6 / ng : leakage_kit_perimeter(w * 1e6, ng);
        I(d, b) <+ type * ng * (`LEAKAGE_JUNCTION(vdb_drain, vt, width, drain_area, drain_perimeter)
            + `LEAKAGE_GIDL(vgd_drain, vdb_drain, width));
        I(d, g) <+ type * ng * `LEAKAGE_OVERLAP(vgd_drain, width);

        // The same parts at the source, from as and ps or the kit's source, since PSP's source is the drain's
        // mirror and a cell's off device leaks through both.
        vgs_source = type * V(g, s);
        vsb_source = type * V(s, b);
        source_area = as > 0 ? as * 1e12 / ng : leakage_kit_source_area(w * 1e6, ng);
        source_perimeter = ps > 0 ? ps * 1e6 / ng : leakage_kit_source_perimeter(w * 1e6, ng);
        I(s, b) <+ type * ng * (`LEAKAGE_JUNCTION(vsb_source, vt, width, source_area, source_perimeter)
            + `LEAKAGE_GIDL(vgs_source, vsb_source, width));
        I(s, g) <+ type * ng * `LEAKAGE_OVERLAP(vgs_source, width);
    end
endmodule
