# Stage 1 as first drawn and signed off (24 uA, 8 fingers of 5/1 um a side, four 15.6 um MIM units),
# before `cavaz size` wrote design/azcomp.toml. The hand calculation, the extracted gains and the
# gate wiring fit of tests/cases/preamp were measured on this cell.


[stage1]
tail_current_ua = 24.0
bleed_fraction = 0.8
load_ff = 70.0                  # next stage through its coupling capacitor

[stage1.input]                  # common-centroid pair, ABBA over BAAB
finger_w_um = 5.0
l_um = 1.0
fingers_per_unit = 2
units_per_side = 4

[stage1.diode]
w_um = 2.0
l_um = 2.0

[stage1.bleeder]
w_um = 3.0
l_um = 4.0
fingers = 1

[stage1.tail]
finger_w_um = 4.0
l_um = 2.0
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

[stage1.coupling]               # cap_mim_m3_1 unit array per side
unit_w_um = 15.6
unit_l_um = 15.6
units_x = 2
units_y = 2

# Pairs for the mismatch fit, drawn like the stage 1 pair with one unit a side in each row.
# The pair named by `drawn` is laid out, extracted and signed off as azcomp_pair.
[mismatch]
units_per_side = 2
fingers_per_unit = 2
finger_w_um = [1.0, 2.0, 4.0, 5.0, 10.0, 10.0]
l_um = [0.5, 1.0, 1.0, 2.0, 2.0, 4.0]
drawn = 3
