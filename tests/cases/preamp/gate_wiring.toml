# Extracted wiring capacitance of the coupled gates gp and gn, in fF, from
# `signoff extract signoff/azcomp.toml azcomp_stage1` (build/extracted/azcomp_stage1.spice).
# "fixed" sums every net but the gate's own drain and driven plate, the other gate twice.

[stage1]                        # design/azcomp.toml at commit 71891c7
fingers_per_side = 8
mim_um2 = 973.44                # four units of 15.6 um
plate = [93.8029, 93.8029]
drain = [4.41313, 4.23439]
fixed = [18.43, 19.55]

[later]                         # tests/cases/preamp/wiring_stage.toml as [stage1]
fingers_per_side = 2
mim_um2 = 121.0                 # one unit of 11 um
plate = [11.4729, 11.4677]
drain = [2.57087, 2.43905]
fixed = [7.20, 7.47]
