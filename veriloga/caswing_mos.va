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

// One knot of the two cubics in ln L: its length (um), Vth0 (V) and current factor (A/V^2), with the slopes
// in ln L of Vth0 and of ln(current factor) that model.pchip_slopes gives.
`define KNOT_PARAMETERS(length, vth, vth_slope, kp, kp_slope) \
    parameter real length = 1 from (0:inf); \
    parameter real vth = 0; \
    parameter real vth_slope = 0; \
    parameter real kp = 1 from (0:inf); \
    parameter real kp_slope = 0;

// Knot j becomes the upper end of the interval while ln L lies beyond the present upper end.
`define KNOT_NEXT(j, length, vth, vth_slope, kp, kp_slope) \
    if (knots > j && at > x_upper) begin \
        x_lower = x_upper; vth_lower = vth_upper; vth_slope_lower = vth_slope_upper; \
        kp_lower = kp_upper; kp_slope_lower = kp_slope_upper; \
        x_upper = ln(length); vth_upper = vth; vth_slope_upper = vth_slope; \
        kp_upper = ln(kp); kp_slope_upper = kp_slope; \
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
    `KNOT_PARAMETERS(length0, vth0_0, vth0_slope0, kp0, kp_slope0)
    `KNOT_PARAMETERS(length1, vth0_1, vth0_slope1, kp1, kp_slope1)
    `KNOT_PARAMETERS(length2, vth0_2, vth0_slope2, kp2, kp_slope2)
    `KNOT_PARAMETERS(length3, vth0_3, vth0_slope3, kp3, kp_slope3)
    `KNOT_PARAMETERS(length4, vth0_4, vth0_slope4, kp4, kp_slope4)
    `KNOT_PARAMETERS(length5, vth0_5, vth0_slope5, kp5, kp_slope5)
    `KNOT_PARAMETERS(length6, vth0_6, vth0_slope6, kp6, kp_slope6)
    `KNOT_PARAMETERS(length7, vth0_7, vth0_slope7, kp7, kp_slope7)
    `KNOT_PARAMETERS(length8, vth0_8, vth0_slope8, kp8, kp_slope8)
    `KNOT_PARAMETERS(length9, vth0_9, vth0_slope9, kp9, kp_slope9)
    `KNOT_PARAMETERS(length10, vth0_10, vth0_slope10, kp10, kp_slope10)
    `KNOT_PARAMETERS(length11, vth0_11, vth0_slope11, kp11, kp_slope11)

    // Scalars of model.SCALARS, in its units (um, V, A, ohm). The length exponent m of Eq. (9) is named lexp
    // here, since ngspice takes a module parameter named m as its instance multiplier.
    parameter real theta1 = 0;
    parameter real theta2 = 0;
    parameter real ec = 1 from (0:inf);
    parameter real a = 1 from (0:inf);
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
    parameter real knee = 0;
    parameter real ngate = 0;
    parameter real nwidth = 0;
    parameter real nbody = 0;
    parameter real kbody = 0;
    parameter real wvth = 0;
    parameter real wbeta = 0;
    parameter real mobility_share = 0;
    parameter real theta1l = 0;
    parameter real theta2l = 0;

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

    real vt, length, width, leff, at;
    real x_lower, x_upper, vth_lower, vth_upper, vth_slope_lower, vth_slope_upper;
    real kp_lower, kp_upper, kp_slope_lower, kp_slope_upper;
    real h, t, h00, h10, h01, h11, vth0, kp;
    real vds_device, vgs, vds, vsb, reversed;
    real sigma, drain, depletion, vth, n, below, gswing, vgte, ln_vgte;
    real field, square_root, vdsat, ln_vdsat, spread, y, diffusion, ln_ratio, vdsx;
    real charge, field_charge, theta1_length, theta2_length, mobility, factor;
    real modulation, conductance, resistance, current;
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
        x_upper = ln(length1); vth_upper = vth0_1; vth_slope_upper = vth0_slope1;
        kp_upper = ln(kp1); kp_slope_upper = kp_slope1;
        `KNOT_NEXT(2, length2, vth0_2, vth0_slope2, kp2, kp_slope2)
        `KNOT_NEXT(3, length3, vth0_3, vth0_slope3, kp3, kp_slope3)
        `KNOT_NEXT(4, length4, vth0_4, vth0_slope4, kp4, kp_slope4)
        `KNOT_NEXT(5, length5, vth0_5, vth0_slope5, kp5, kp_slope5)
        `KNOT_NEXT(6, length6, vth0_6, vth0_slope6, kp6, kp_slope6)
        `KNOT_NEXT(7, length7, vth0_7, vth0_slope7, kp7, kp_slope7)
        `KNOT_NEXT(8, length8, vth0_8, vth0_slope8, kp8, kp_slope8)
        `KNOT_NEXT(9, length9, vth0_9, vth0_slope9, kp9, kp_slope9)
        `KNOT_NEXT(10, length10, vth0_10, vth0_slope10, kp10, kp_slope10)
        `KNOT_NEXT(11, length11, vth0_11, vth0_slope11, kp11, kp_slope11)
        if (at < ln(length0) - `KNOT_EDGE)
            $fatal(0, "caswing_mos: length %g um is below the shortest fitted length %g um", length, length0);
        if (at > x_upper + `KNOT_EDGE)
            $fatal(0, "caswing_mos: length %g um is above the longest fitted length %g um", length,
                   exp(x_upper));
        at = min(max(at, x_lower), x_upper);

        // Vth0 and the current factor, monotone cubics in ln L (model.pchip)
        h = x_upper - x_lower;
        t = (at - x_lower) / h;
        h00 = (1 + 2 * t) * (1 - t) * (1 - t);
        h10 = t * (1 - t) * (1 - t);
        h01 = t * t * (3 - 2 * t);
        h11 = t * t * (t - 1);
        vth0 = h00 * vth_lower + h10 * h * vth_slope_lower + h01 * vth_upper + h11 * h * vth_slope_upper;
        kp = exp(h00 * kp_lower + h10 * h * kp_slope_lower + h01 * kp_upper + h11 * h * kp_slope_upper);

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

        // Threshold, Eq. (9), with the saturating drain term, body term and width term
        sigma = (r0 + r1 * vsb) * pow(leff, -lexp);
        drain = sigma * v1 * (exp(-`VDS_REFERENCE / v1) - exp(-vds / v1));
        depletion = sqrt(phi + max(vsb, -`FORWARD_SHARE * phi)) - sqrt(phi);
        vth = vth0 + wvth / width - drain + gamma * depletion;

        // Swing, Eq. (8) and (6), with the body term, the gate term and the width term
        n = (n0 + a1 * exp(-leff / l0) * (a2 + vds)) / (1 + nbody * depletion);
        below = vt * softplus((vth - vgs) / vt);
        n = n * (1 + ngate * below) * (1 + nwidth / width);
        gswing = n * vt;

        // Effective overdrive, Eq. (5), and its logarithm, which stays finite far below threshold
        vgte = gswing * softplus((vgs - vth) / gswing);
        ln_vgte = ln(gswing) + ln_softplus((vgs - vth) / gswing);

        // Saturation voltage field (sqrt(1 + 2 Vgte / (a field)) - 1), written without the difference
        field = leff * ec;
        square_root = sqrt(1 + 2 * vgte / (a * field));
        vdsat = 2 * vgte / (a * (square_root + 1));
        ln_vdsat = ln(2 / a) + ln_vgte - ln(square_root + 1);

        // Smooth effective drain voltage with its diffusion knee: Vds / (1 + (Vds / knee)^s)^(1/s), where
        // knee = Vdsat (1 - exp(-Vds / spread)). The ratio Vds / knee is taken in logarithms, as
        // (y / (1 - exp(-y))) spread / Vdsat with y = Vds / spread, which stays finite at Vds = 0.
        spread = 2 * vt + knee * vdsat;
        y = vds / spread;
        if (y < 1e-4)
            diffusion = 1 + y * (1.0 / 2 + y / 12);
        else
            diffusion = y / (1 - exp(-y));
        ln_ratio = ln(diffusion) + ln(spread) - ln_vdsat;
        vdsx = vds * exp(-softplus(smoothing * ln_ratio) / smoothing);

        // Effective mobility with its drain share and length terms, and the current factor
        charge = vgte - 0.5 * a * vdsx;
        field_charge = vgte - mobility_share * 0.5 * a * vdsx;
        theta1_length = theta1 + theta1l / leff;
        theta2_length = theta2 + theta2l / leff;
        mobility = 1 / (1 + theta1_length * field_charge + theta2_length * field_charge * field_charge);
        factor = kp * mobility * (width + wbeta) / leff / (1 + kbody * depletion);

        // Drain current, Eq. (1), with channel-length modulation and Rds in series
        modulation = 1 + (ld / leff) * ln(1 + (vds - vdsx) / (ld * ec));
        conductance = factor * charge / (1 + vdsx / field) * modulation;
        resistance = rds / (width + wbeta);
        current = conductance * vdsx / (1 + resistance * conductance);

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
