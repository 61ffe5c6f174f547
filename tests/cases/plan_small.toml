# A small plan for the tests: two lengths, three drain biases, 50 mV gate steps.
name = "small"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
temp = 25
vdd = 1.2

[[device]]
name = "sg13_lv_nmos"
polarity = "n"

[[device]]
name = "sg13_lv_pmos"
polarity = "p"

[transfer]
vg_stop = 1.5
vg_step = 0.05
vd = [0.05, 0.6, 1.2]
width = 1.0
lengths_fit = [0.13, 1]
lengths_held_out = [0.5]
