# Stage 1 as sized by `cavaz size` (design/azcomp.toml, trial 377 as refined), gain at 1 kHz on its extracted
# netlist, row stage1_gain of `signoff run signoff/azcomp.toml` on the tree that brought that file
# in (build/signoff/azcomp/spec/values.csv). The least, the typical and the greatest of its 45
# points, and the cell's area from the same run.

area_um2 = 7002.5

[[point]]
corner = "ff"
temp = 125.0
vdd = 3.3
gain_db = 21.785

[[point]]
corner = "tt"
temp = 27.0
vdd = 3.3
gain_db = 23.277

[[point]]
corner = "ss"
temp = -40.0
vdd = 3.0
gain_db = 24.546
