# Stage 1 as sized by `cavaz size` (design/azcomp.toml, trial 343), drawn from the bias units,
# gain at 1 kHz on its extracted netlist, row stage1_gain of
# `signoff run signoff/azcomp.toml` on the tree that brought that file in
# (build/signoff/azcomp/spec/values.csv). The least, the typical and the greatest of its 45
# points, and the areas of the stage 1 and stage 2 cells from the same run.

area_um2 = 6982.1
stage2_area_um2 = 2493.8

[[point]]
corner = "ff"
temp = 125.0
vdd = 3.0
gain_db = 19.954

[[point]]
corner = "tt"
temp = 27.0
vdd = 3.3
gain_db = 21.561

[[point]]
corner = "ss"
temp = -40.0
vdd = 3.0
gain_db = 22.910
