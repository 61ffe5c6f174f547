// Non-channel drain current of caswing/leakage.py (leakage.parts), term for term: the drain junction with its
// bottom, STI and gate-edge components, gate-drain overlap tunnelling and GIDL. Include this file inside the
// module, after the module's own parameters. Biases are the drain's own Vgd and Vdb in the NMOS-like sense, and
// currents flow into the drain; width, area and perimeter are one finger's w (um), AD (um²) and PD (um).

// The diode exponential goes on as a straight line beyond this many thermal voltages of forward bias
// (leakage.FORWARD_EXPONENT_LIMIT).
`define LEAKAGE_FORWARD_LIMIT 40.0

// Rounding (V) of the GIDL oxide voltage and floor (V²) of its field voltage (leakage.GIDL_ROUNDING, GIDL_FLOOR)
`define LEAKAGE_GIDL_ROUNDING 0.05
`define LEAKAGE_GIDL_FLOOR 1e-6

// The kit's drain extension (um) from the gate for odd and even finger counts, its finger pitch and its least
// finger width (leakage.KIT_EXTENSION_ODD, KIT_EXTENSION_EVEN, KIT_PITCH, KIT_WIDTH_MIN)
`define LEAKAGE_KIT_EXTENSION_ODD 0.34
`define LEAKAGE_KIT_EXTENSION_EVEN 0.19
`define LEAKAGE_KIT_PITCH 0.38
`define LEAKAGE_KIT_WIDTH_MIN 0.15

// Coefficients of leakage.Leakage, in its names and units (um, V, A)
parameter real edge_offset = 0;
parameter real bottom_diffusion = 0;
parameter real bottom_generation = 0;
parameter real bottom_knee = 1 from (0:inf);
parameter real bottom_power = 0;
parameter real bottom_forward_diffusion = 0;
parameter real bottom_forward_recombination = 0;
parameter real sti_diffusion = 0;
parameter real sti_generation = 0;
parameter real sti_knee = 1 from (0:inf);
parameter real sti_power = 0;
parameter real sti_forward_diffusion = 0;
parameter real sti_forward_recombination = 0;
parameter real gate_edge_diffusion = 0;
parameter real gate_edge_generation = 0;
parameter real gate_edge_knee = 1 from (0:inf);
parameter real gate_edge_power = 0;
parameter real gate_edge_forward_diffusion = 0;
parameter real gate_edge_forward_recombination = 0;
parameter real overlap_scale = 0;
parameter real overlap_saturation = 1 from (0:inf);
parameter real overlap_linear = 0;
parameter real overlap_square = 0;
parameter real overlap_skew = 0;
parameter real overlap_kink = 0;
parameter real overlap_rounding = 1 from (0:inf);
parameter real gidl_scale = 0;
parameter real gidl_field = 0;
parameter real gidl_body = 0;
parameter real gidl_onset = 0;

// exp(x), continued as a straight line beyond the forward limit
analog function real leakage_exp;
    input x;
    real x;
    begin
        if (x > `LEAKAGE_FORWARD_LIMIT)
            leakage_exp = exp(`LEAKAGE_FORWARD_LIMIT) * (1 + x - `LEAKAGE_FORWARD_LIMIT);
        else
            leakage_exp = exp(x);
    end
endfunction

// ln(1 + exp(x)), numpy's logaddexp(0, x). The series keeps the digits of ln(1 + e) for small e.
analog function real leakage_softplus;
    input x;
    real x;
    real e;
    begin
        e = exp(-abs(x));
        if (e < 1e-3)
            leakage_softplus = max(x, 0) + e * (1 - e * (1.0 / 2 - e * (1.0 / 3 - e / 4)));
        else
            leakage_softplus = max(x, 0) + ln(1 + e);
    end
endfunction

// AD (um²) and PD (um) of one finger as the kit's subcircuit sets them when the instance gives no as
// (leakage.kit_drain_geometry), from the instance's w (um) and ng
analog function real leakage_kit_area;
    input width, fingers;
    real width;
    integer fingers;
    real finger;
    begin
        finger = max(width / fingers, `LEAKAGE_KIT_WIDTH_MIN);
        if (fingers % 2 == 1)
            leakage_kit_area = finger * (`LEAKAGE_KIT_EXTENSION_ODD + (fingers - 1) / 2.0 * `LEAKAGE_KIT_PITCH)
                / fingers;
        else
            leakage_kit_area = finger * `LEAKAGE_KIT_EXTENSION_EVEN;
    end
endfunction

analog function real leakage_kit_perimeter;
    input width, fingers;
    real width;
    integer fingers;
    real finger;
    begin
        finger = max(width / fingers, `LEAKAGE_KIT_WIDTH_MIN);
        if (fingers % 2 == 1)
            leakage_kit_perimeter = 2 * (finger * ((fingers - 1) / 2.0 + 1) + `LEAKAGE_KIT_EXTENSION_ODD
                + (fingers - 1) / 2.0 * `LEAKAGE_KIT_PITCH) / fingers;
        else
            leakage_kit_perimeter = finger + `LEAKAGE_KIT_PITCH;
    end
endfunction

// Junction current of one component per unit of its geometry (leakage.junction_density)
// AS (um²) and PS (um) of one finger (leakage.kit_source_geometry); with an odd finger count as the drain's
analog function real leakage_kit_source_area;
    input width, fingers;
    real width;
    integer fingers;
    real finger;
    begin
        finger = max(width / fingers, `LEAKAGE_KIT_WIDTH_MIN);
        if (fingers % 2 == 1)
            leakage_kit_source_area = leakage_kit_area(width, fingers);
        else
            leakage_kit_source_area = finger * (2 * `LEAKAGE_KIT_EXTENSION_ODD
                + max(fingers - 2, 0) / 2.0 * `LEAKAGE_KIT_PITCH) / fingers;
    end
endfunction

analog function real leakage_kit_source_perimeter;
    input width, fingers;
    real width;
    integer fingers;
    real finger;
    begin
        finger = max(width / fingers, `LEAKAGE_KIT_WIDTH_MIN);
        if (fingers % 2 == 1)
            leakage_kit_source_perimeter = leakage_kit_perimeter(width, fingers);
        else
            leakage_kit_source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2.0)
                + 2 * `LEAKAGE_KIT_EXTENSION_ODD + max(fingers - 2, 0) / 2.0 * `LEAKAGE_KIT_PITCH) / fingers;
    end
endfunction

analog function real leakage_junction_density;
    input vdb, vt, diffusion, generation, knee, power, forward_diffusion, forward_recombination;
    real vdb, vt, diffusion, generation, knee, power, forward_diffusion, forward_recombination;
    real x;
    begin
        if (vdb >= 0) begin
            leakage_junction_density = diffusion * (1 - exp(-vdb / vt))
                + generation * vdb / (vdb + knee) * pow(1 + vdb, power);
        end else begin
            // The forward branch starts with the reverse branch's slope at 0 V.
            x = -vdb / vt;
            leakage_junction_density = (diffusion / vt + generation / knee) * vdb
                - forward_diffusion * (leakage_exp(x) - 1 - x)
                - forward_recombination * (leakage_exp(x / 2) - 1 - x / 2);
        end
    end
endfunction

// Gate-drain overlap tunnelling into the drain (leakage.overlap_current)
analog function real leakage_overlap;
    input vgd, gate_edge, scale, saturation, linear, square, skew, kink, rounding;
    real vgd, gate_edge, scale, saturation, linear, square, skew, kink, rounding;
    real oxide;
    begin
        oxide = sqrt((vgd - kink) * (vgd - kink) + rounding * rounding);
        leakage_overlap = -gate_edge * scale * saturation * tanh(vgd / saturation)
            * exp(linear * oxide + square * oxide * oxide + skew * vgd);
    end
endfunction

// Gate-induced drain leakage into the drain (leakage.gidl_current)
analog function real leakage_gidl;
    input vgd, vdb, gate_edge, scale, field, body, onset;
    real vgd, vdb, gate_edge, scale, field, body, onset;
    real oxide, total;
    begin
        oxide = `LEAKAGE_GIDL_ROUNDING * leakage_softplus((onset - vgd) / `LEAKAGE_GIDL_ROUNDING);
        total = sqrt(oxide * oxide + (body * vdb) * (body * vdb) + `LEAKAGE_GIDL_FLOOR);
        leakage_gidl = gate_edge * scale * vdb * oxide * total * exp(-field / total);
    end
endfunction

// The parts of one finger (A) with the coefficients above. PSP sends the junction current and GIDL from drain
// to bulk and the overlap current from drain to gate.
`define LEAKAGE_EDGE(width) ((width) + edge_offset)

`define LEAKAGE_JUNCTION(vdb, vt, width, area, perimeter) \
    ((area) * leakage_junction_density(vdb, vt, bottom_diffusion, bottom_generation, bottom_knee, bottom_power, \
         bottom_forward_diffusion, bottom_forward_recombination) \
     + ((perimeter) - `LEAKAGE_EDGE(width)) * leakage_junction_density(vdb, vt, sti_diffusion, sti_generation, \
         sti_knee, sti_power, sti_forward_diffusion, sti_forward_recombination) \
     + `LEAKAGE_EDGE(width) * leakage_junction_density(vdb, vt, gate_edge_diffusion, gate_edge_generation, \
         gate_edge_knee, gate_edge_power, gate_edge_forward_diffusion, gate_edge_forward_recombination))

`define LEAKAGE_OVERLAP(vgd, width) \
    leakage_overlap(vgd, `LEAKAGE_EDGE(width), overlap_scale, overlap_saturation, overlap_linear, overlap_square, \
        overlap_skew, overlap_kink, overlap_rounding)

`define LEAKAGE_GIDL(vgd, vdb, width) \
    leakage_gidl(vgd, vdb, `LEAKAGE_EDGE(width), gidl_scale, gidl_field, gidl_body, gidl_onset)

`define LEAKAGE_DRAIN(vgd, vdb, vt, width, area, perimeter) \
    (`LEAKAGE_JUNCTION(vdb, vt, width, area, perimeter) + `LEAKAGE_OVERLAP(vgd, width) \
     + `LEAKAGE_GIDL(vgd, vdb, width))
