# Stage 1 of trial 388 of an earlier `cavaz size` run, whose tail is eleven 1/4 um NMOS units.
# Its tail is wider than the pair's guard ring, and the stage generator once left a drain and
# the tail's ring without metal to their nets there.

[inputs]                        # transmission gate of each C1 plate
finger_w_um = 5.0
l_um = 0.5
n_fingers = 1
p_fingers = 1

[bias]                          # azcomp_bias: ibias diode, turn and bleeder diode
ibias_ua = 5.0

[bias.nmos]                     # unit of the ibias diode, the turn and every tail
finger_w_um = 1.0
l_um = 4.0
diode_fingers = 2
turn_fingers = 2

[bias.pmos]                     # unit of the bleeder diode and every bleeder
finger_w_um = 1.0
l_um = 0.8
diode_fingers = 4

[stage1]
tail_current_ua = 27.5
bleed_fraction = 0.818182
load_ff = 82.0

[stage1.input]
finger_w_um = 5.0
l_um = 1.0
fingers_per_unit = 3
units_per_side = 2

[stage1.diode]
w_um = 1.0
l_um = 0.8

[stage1.bleeder]
w_um = 1.0
l_um = 0.8
fingers = 9

[stage1.tail]
finger_w_um = 1.0
l_um = 4.0
fingers = 11

[stage1.switch]
w_um = 5.0
l_um = 0.5

[stage1.well_switch]
w_um = 2.0
l_um = 0.5

[stage1.equaliser]
w_um = 4.0
l_um = 0.5

[stage1.coupling]
unit_w_um = 30.0
unit_l_um = 30.0
units_x = 1
units_y = 1
