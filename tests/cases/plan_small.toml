# A small plan for the tests: three corners, two lengths and one held out, three drain biases, 50 mV gate steps.
name = "small"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
temp = 25
vdd = 1.2

[[corner]]
name = "ff"
temp = -40
vdd = 1.32

[[corner]]
name = "ss"
temp = 125
vdd = 1.08

[[device]]
name = "sg13_lv_nmos"
polarity = "n"

[[device]]
name = "sg13_lv_pmos"
polarity = "p"

[order]
temp = 25

[findings]
method_spread_mv = 100

[fit]
vd_held_out = [[0.2, 0.4], [0.8, 1.0]]

[transfer]
vg_stop = 1.5
vg_step = 0.05
vd = [0.05, 0.6, 1.2]
width = 1.0
lengths_fit = [0.13, 1]
lengths_held_out = [0.5]

[width]
length = 0.13
widths_fit = [0.42, 1.12]
widths_held_out = [0.84]

[body]
length = 0.13
vd = [0.05, 1.2]
vd_stages = [0.05, 1.2]
widths = [0.74]
vsb_fit = [0, 1.2]
vsb_held_out = [0.45]

[cells]
length = 0.13
vd = [0.3, 1.2]
vsb = [0, 0.6]
instances = [
    {w = 0.42, ng = 1, ad = 1.428e-13, as = 1.428e-13, pd = 1.52e-6, ps = 1.52e-6},
    {w = 0.74, ng = 1, ad = 2.516e-13, as = 2.516e-13, pd = 2.16e-6, ps = 2.16e-6},
    {w = 2.22, ng = 3, ad = 5.328e-13, as = 5.328e-13, pd = 4.4e-6, ps = 4.4e-6},
]

[knots]
inset = 0.02
vd = [0.05, 0.15, 0.3, 1.2]

[output]
vg_start = 0.3
vg_stop = 1.5
vg_step = 0.6
vd_stop = 1.5
vd_step = 0.05

[series]
vg_start = 0.6
vg_stop = 1.5
vg_step = 0.3
lengths = [1, 2, 5, 10]
width = 1.0
vd_linear = 0.05
added_ohms = 100
min_correlation = 0.999
intersection_spread_um = 0.01
min_lines = 3

[capacitance]
vg_step = 0.1
vd = [0, 0.3, 1.2]
width = 1.0
lengths_fit = [0.13, 1]
lengths_held_out = [0.5]
length = 0.13
widths = [0.74, 0.84, 1.0]
widths_held_out = [0.84]

[leakage]
vgd_step = 0.1
vdb_step = 0.1
