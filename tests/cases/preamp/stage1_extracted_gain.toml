# Stage 1 gain at 1 kHz on its extracted netlist, row stage1_gain of
# `signoff run signoff/azcomp.toml` on commit 71891c7 (build/signoff/azcomp/spec/values.csv).
# The least, the typical and the greatest of its 45 points.

[[point]]
corner = "ff"
temp = 125.0
vdd = 3.0
gain_db = 21.336

[[point]]
corner = "tt"
temp = 27.0
vdd = 3.3
gain_db = 22.786

[[point]]
corner = "ss"
temp = -40.0
vdd = 3.0
gain_db = 23.882
