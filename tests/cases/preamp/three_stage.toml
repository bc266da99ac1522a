# Three stages of unequal sizes for the netlist and schematic writer tests (tests/test_schematic.py).
# They are the stages of an earlier sizing run and are not a design.

[stage1]
tail_current_ua = 39.0
bleed_fraction = 0.83
load_ff = 97.0

[stage1.input]
finger_w_um = 5.0
l_um = 1.0
fingers_per_unit = 2
units_per_side = 4

[stage1.diode]
w_um = 4.0
l_um = 2.0

[stage1.bleeder]
w_um = 4.0
l_um = 4.0
fingers = 1

[stage1.tail]
finger_w_um = 4.0
l_um = 0.5
fingers = 2

[stage1.switch]
w_um = 1.0
l_um = 0.5

[stage1.well_switch]
w_um = 2.0
l_um = 0.5

[stage1.equaliser]
w_um = 4.0
l_um = 0.5

[stage1.coupling]
unit_w_um = 15.6
unit_l_um = 15.6
units_x = 3
units_y = 1

[stage2]
tail_current_ua = 12.0
bleed_fraction = 0.87
load_ff = 71.0

[stage2.input]
finger_w_um = 3.0
l_um = 0.6
fingers_per_unit = 1
units_per_side = 2

[stage2.diode]
w_um = 1.0
l_um = 2.0

[stage2.bleeder]
w_um = 2.0
l_um = 1.0
fingers = 1

[stage2.tail]
finger_w_um = 2.0
l_um = 4.0
fingers = 3

[stage2.switch]
w_um = 3.0
l_um = 0.5

[stage2.well_switch]
w_um = 2.0
l_um = 0.5

[stage2.equaliser]
w_um = 4.0
l_um = 0.5

[stage2.coupling]
unit_w_um = 11.8
unit_l_um = 11.8
units_x = 1
units_y = 2

[stage3]
tail_current_ua = 10.5
bleed_fraction = 0.84
load_ff = 30.0

[stage3.input]
finger_w_um = 2.0
l_um = 0.8
fingers_per_unit = 1
units_per_side = 2

[stage3.diode]
w_um = 1.0
l_um = 2.0

[stage3.bleeder]
w_um = 4.0
l_um = 4.0
fingers = 1

[stage3.tail]
finger_w_um = 2.0
l_um = 2.0
fingers = 2

[stage3.switch]
w_um = 3.0
l_um = 0.5

[stage3.well_switch]
w_um = 2.0
l_um = 0.5

[stage3.equaliser]
w_um = 4.0
l_um = 0.5

[stage3.coupling]
unit_w_um = 9.6
unit_l_um = 9.6
units_x = 1
units_y = 1

# Pairs for the mismatch fit, drawn like the stage 1 pair with one unit a side in each row.
# The pair named by `drawn` is laid out, extracted and signed off as azcomp_pair.
[mismatch]
units_per_side = 2
fingers_per_unit = 2
finger_w_um = [1.0, 2.0, 4.0, 5.0, 10.0, 10.0]
l_um = [0.5, 1.0, 1.0, 2.0, 2.0, 4.0]
drawn = 3
