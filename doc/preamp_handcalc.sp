azcomp preamplifier: operating point for the hand calculation of the chain gain
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/azcomp_inputs.spice
.include ../spice/azcomp_stage1.spice
.include ../spice/azcomp_stage2.spice
.include ../spice/azcomp_stage3.spice
.include ../spice/azcomp_bias.spice
.include ../spice/azcomp_preamp.spice
.temp 27
Vsup vdd 0 3.3
Vgnd vss 0 0

* COMPARE STATE, STAGE WELLS ON THE OUTPUTS
* As in the stage 1 deck, each coupled gate takes its drain's voltage through its switch
* junction, so the deck needs no inductors. The input gates are in compare.
Vpa pa 0 0
Vpab pab 0 3.3
Vpc pc 0 3.3
Vpcb pcb 0 0
Vwab wab 0 3.3
Vwcb wcb 0 0
Vaz1 az1b 0 3.3
Vaz2 az2b 0 3.3
Vaz3 az3b 0 3.3
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

Ibias vdd ibias 5u
Vinp inp 0 dc 1.65 ac 0.5
Vinn inn 0 dc 1.65 ac -0.5
Cldp outp vss 30f
Cldn outn vss 30f
Xdut inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss azcomp_preamp

.control
op
* one finger of each device on the outn side of each stage
let gm_in_1 = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_in_1 = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let cgg_in_1 = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgso_in_1 = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgso]
let cgdo_in_1 = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
let gm_diode_1 = @m.xdut.xstage1.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_diode_1 = @m.xdut.xstage1.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_bleed_1 = @m.xdut.xstage1.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gds]
print gm_in_1 gds_in_1 cgg_in_1 cgso_in_1 cgdo_in_1 gm_diode_1 gds_diode_1 gds_bleed_1
let gm_in_2 = @m.xdut.xstage2.xma0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_in_2 = @m.xdut.xstage2.xma0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let cgg_in_2 = @m.xdut.xstage2.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgso_in_2 = @m.xdut.xstage2.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgso]
let cgdo_in_2 = @m.xdut.xstage2.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
let gm_diode_2 = @m.xdut.xstage2.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_diode_2 = @m.xdut.xstage2.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_bleed_2 = @m.xdut.xstage2.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gds]
print gm_in_2 gds_in_2 cgg_in_2 cgso_in_2 cgdo_in_2 gm_diode_2 gds_diode_2 gds_bleed_2
let gm_in_3 = @m.xdut.xstage3.xma0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_in_3 = @m.xdut.xstage3.xma0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let cgg_in_3 = @m.xdut.xstage3.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgso_in_3 = @m.xdut.xstage3.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgso]
let cgdo_in_3 = @m.xdut.xstage3.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
let gm_diode_3 = @m.xdut.xstage3.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_diode_3 = @m.xdut.xstage3.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_bleed_3 = @m.xdut.xstage3.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gds]
print gm_in_3 gds_in_3 cgg_in_3 cgso_in_3 cgdo_in_3 gm_diode_3 gds_diode_3 gds_bleed_3
ac lin 1 1k 1k
let gain_db = db(v(outp) - v(outn))
let coupling_1 = mag(v(xdut.xstage1.gp) - v(xdut.xstage1.gn)) / mag(v(xdut.platep) - v(xdut.platen))
let coupling_2 = mag(v(xdut.xstage2.gp) - v(xdut.xstage2.gn)) / mag(v(xdut.out1p) - v(xdut.out1n))
let coupling_3 = mag(v(xdut.xstage3.gp) - v(xdut.xstage3.gn)) / mag(v(xdut.out2p) - v(xdut.out2n))
let stage_db_1 = db((v(xdut.out1p) - v(xdut.out1n)) / (v(xdut.xstage1.gp) - v(xdut.xstage1.gn)))
let stage_db_2 = db((v(xdut.out2p) - v(xdut.out2n)) / (v(xdut.xstage2.gp) - v(xdut.xstage2.gn)))
let stage_db_3 = db((v(outp) - v(outn)) / (v(xdut.xstage3.gp) - v(xdut.xstage3.gn)))
let plate = mag(v(xdut.platep) - v(xdut.platen))
print gain_db plate coupling_1 coupling_2 coupling_3 stage_db_1 stage_db_2 stage_db_3
.endc
.end
