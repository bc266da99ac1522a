azcomp preamplifier: stage 1 auto-zero time constant through the real input gates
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

* AUTO-ZERO STATE, INPUT GATES AND STAGE WELLS ON
Vpa pa 0 3.3
Vpab pab 0 0
Vpc pc 0 0
Vpcb pcb 0 3.3
Vwab wab 0 0
Vwcb wcb 0 3.3
Vaz1 az1b 0 0
Vaz2 az2b 0 0
Vaz3 az3b 0 0
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

Ibias vdd ibias 5u
Vinp inp 0 1.65
Vinn inn 0 1.65
Cldp outp vss 30f
Cldn outn vss 30f
Xdut inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss azcomp_preamp

* CHARGE STEP ON THE PLATES
* Both input gates hold their plates on inn, so a differential step comes in as charge, 20 fC
* into platep and out of platen over 10 ps, 1 ns after the operating point.
.param charge=20f pulse_s=10p
.param current={charge / pulse_s}
Iqp vss xdut.platep pwl(0 0 1n 0 {1n + 1p} {current} {1n + pulse_s} {current} {1n + pulse_s + 1p} 0)
Iqn xdut.platen vss pwl(0 0 1n 0 {1n + 1p} {current} {1n + pulse_s} {current} {1n + pulse_s + 1p} 0)

.control
set num_threads=1
tran 20p 42n 0 20p

* The error held on C1 returns to its rest value, so the tail of its departure gives the loop's
* time constant whatever the charge first does to the plates.
let held = (v(xdut.xstage1.gp) - v(xdut.platep)) - (v(xdut.xstage1.gn) - v(xdut.platen))
meas tran held_before find held at=1n
let away = held - held_before
linearize away
let window = (time ge 16n) * (time le 41n)
let logged = ln(abs(away))
let share = mean(window)
let time_mean = mean(window * time) / share
let logged_mean = mean(window * logged) / share
let spread = mean(window * (time - time_mean) * (time - time_mean)) / share
let slope = mean(window * (time - time_mean) * (logged - logged_mean)) / share / spread
let tau_ns = -1e9 / slope
print tau_ns

* OPERATING POINT FOR THE HAND FIGURE
op
let g_gate_n = @m.xdut.xinputs.xnap0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let g_gate_p = @m.xdut.xinputs.xpap0.msky130_fd_pr__pfet_g5v0d10v5[gds]
let g_switch = @m.xdut.xstage1.xsa.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm_in = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_in = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_diode = @m.xdut.xstage1.xmdn.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_bleed = @m.xdut.xstage1.xmbn0.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_in = @m.xdut.xstage1.xma0.msky130_fd_pr__nfet_g5v0d10v5[cgg]
print g_gate_n g_gate_p g_switch gm_in gds_in gm_diode gds_bleed cgg_in
.endc
.end
