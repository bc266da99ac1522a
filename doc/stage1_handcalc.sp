stage 1 of azcomp: operating point for the hand calculation of its gain
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/azcomp_stage1.spice
.include ../spice/azcomp_bias.spice
.temp 27
Vsup vdd 0 3.3
Vgnd vss 0 0

* COMPARE STATE, WELLS ON THE OUTPUTS
* The deck has no other DC path to the coupled gates, so the wells stay on the outputs and each
* gate takes its drain's voltage through its switch junction. The tests set azb low for the
* auto-zero state.
Vaz azb 0 3.3
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias
Vinp inp 0 dc 1.65 ac 0.5
Vinn inn 0 dc 1.65 ac -0.5
Cldp outp vss 83f
Cldn outn vss 83f
Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage1

.control
op
* one finger of the pair, the diode and the bleeder of the outn side
let gm_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let cgs_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgs]
let cgd_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgd]
let cgb_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgb]
let cgso_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgso]
let cgdo_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
let gm_diode = @m.xdut.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_diode = @m.xdut.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_bleed = 9 * @m.xdut.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm_bleed = 9 * @m.xdut.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id_bleed = 9 * @m.xdut.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[id]
let v_out = v(outn)
let v_tail = v(xdut.tail)
let id_in = 6 * @m.xdut.xma0.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_diode = @m.xdut.xmdn.msky130_fd_pr__pfet_g5v0d10v5[id]
print gm_in gds_in cgs_in cgd_in cgb_in cgso_in cgdo_in gm_diode gds_diode gm_bleed gds_bleed id_in id_diode id_bleed
print v_out v_tail
ac lin 1 1k 1k
let gain_db = db(v(outp) - v(outn))
let coupling = mag(v(xdut.gp) - v(xdut.gn))
print gain_db coupling
.endc
.end
