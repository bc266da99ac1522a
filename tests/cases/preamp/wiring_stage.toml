# Stage drawn by the stage generator at the later stages' size, for the second point of the
# gate wiring fit. Put in place of [stage1] in a copy of the tree, built with `cavaz build` and
# extracted with `signoff extract signoff/azcomp.toml azcomp_stage1`.

[stage1]
tail_current_ua = 10.0
bleed_fraction = 0.85
load_ff = 30.0

[stage1.input]
finger_w_um = 3.0
l_um = 1.0
fingers_per_unit = 1
units_per_side = 2

[stage1.diode]
w_um = 1.0
l_um = 2.0

[stage1.bleeder]
w_um = 1.0
l_um = 4.0
fingers = 1

[stage1.tail]
finger_w_um = 2.0
l_um = 2.0
fingers = 2

[stage1.switch]
w_um = 3.0
l_um = 0.5

[stage1.well_switch]
w_um = 2.0
l_um = 0.5

[stage1.equaliser]
w_um = 4.0
l_um = 0.5

[stage1.coupling]
unit_w_um = 11.0
unit_l_um = 11.0
units_x = 1
units_y = 1
