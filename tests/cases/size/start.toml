# Three-stage start for tests/test_size.py: the stages, input gates and bias units of
# design/azcomp.toml as `cavaz size` wrote them on the same commit (trial 343 as refined). They hold
# every target at all 45 crossings.

[inputs]                        # transmission gate of each C1 plate
finger_w_um = 5.0
l_um = 0.5
n_fingers = 1
p_fingers = 2

[bias]                          # azcomp_bias: ibias diode, turn and bleeder diode
ibias_ua = 5.0

[bias.nmos]                     # unit of the ibias diode, the turn and every tail
finger_w_um = 1.0
l_um = 1.0
diode_fingers = 2
turn_fingers = 2

[bias.pmos]                     # unit of the bleeder diode and every bleeder
finger_w_um = 1.0
l_um = 1.0
diode_fingers = 4

[stage1]
tail_current_ua = 30.0
bleed_fraction = 0.75
load_ff = 83.0

[stage1.input]
finger_w_um = 4.0
l_um = 0.6
fingers_per_unit = 3
units_per_side = 2

[stage1.diode]
w_um = 1.0
l_um = 1.0

[stage1.bleeder]
w_um = 1.0
l_um = 1.0
fingers = 9

[stage1.tail]
finger_w_um = 1.0
l_um = 1.0
fingers = 12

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
unit_w_um = 23.6
unit_l_um = 23.6
units_x = 2
units_y = 1

[stage2]
tail_current_ua = 12.5
bleed_fraction = 0.8
load_ff = 83.0

[stage2.input]
finger_w_um = 2.0
l_um = 0.6
fingers_per_unit = 1
units_per_side = 2

[stage2.diode]
w_um = 1.0
l_um = 2.0

[stage2.bleeder]
w_um = 1.0
l_um = 1.0
fingers = 4

[stage2.tail]
finger_w_um = 1.0
l_um = 1.0
fingers = 5

[stage2.switch]
w_um = 1.0
l_um = 0.5

[stage2.well_switch]
w_um = 2.0
l_um = 0.5

[stage2.equaliser]
w_um = 4.0
l_um = 0.5

[stage2.coupling]
unit_w_um = 17.2
unit_l_um = 17.2
units_x = 1
units_y = 1

[stage3]
tail_current_ua = 12.5
bleed_fraction = 0.8
load_ff = 30.0

[stage3.input]
finger_w_um = 2.0
l_um = 0.6
fingers_per_unit = 1
units_per_side = 2

[stage3.diode]
w_um = 1.0
l_um = 2.0

[stage3.bleeder]
w_um = 1.0
l_um = 1.0
fingers = 4

[stage3.tail]
finger_w_um = 1.0
l_um = 1.0
fingers = 5

[stage3.switch]
w_um = 1.0
l_um = 0.5

[stage3.well_switch]
w_um = 2.0
l_um = 0.5

[stage3.equaliser]
w_um = 4.0
l_um = 0.5

[stage3.coupling]
unit_w_um = 17.2
unit_l_um = 17.2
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
