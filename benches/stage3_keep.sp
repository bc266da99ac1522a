stage 3 of azcomp: auto-zero retention after a charge step on its coupled gates, in the chain
Vsup vdd 0 {vdd}
Vgnd vss 0 0

* BIAS
Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias

* AUTO-ZERO STATE, WELLS ON THE OUTPUTS
Vaz azb 0 0
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

* INPUT GATES AS RESISTOR AND PLATE CAPACITANCE
* Both are the stage 1 retention bench's values, the model's input gate at tt, 27 C, 3.3 V,
* and hold at every corner.
Vsrc src 0 1.65
Rgatep src inp 1.12028k
Rgaten src inn 1.12028k
Cplatep inp vss 11.8796f
Cplaten inn vss 11.8796f

* CHAIN
* The latch loads stage 3 with [stage3] load_ff of design/azcomp.toml.
Xs1 inp inn mid1p mid1n azb eqb wob wvb vbn vbp vdd vss azcomp_stage1
Xs2 mid1p mid1n mid2p mid2n azb eqb wob wvb vbn vbp vdd vss azcomp_stage2
Xs3 mid2p mid2n outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage3
Cldp outp vss 30f
Cldn outn vss 30f

* CHARGE STEP ON THE COUPLED GATES
* The plate follows its gate through the coupling capacitor, so the stored step is some 25 times
* smaller than the gate step (0.7 mV for 20 mV, differential, at tt). The pulse is 2 ps wide,
* well inside the fastest loop pole.
.param charge=0.25f pulse_s=2p
.param current={charge / pulse_s}
Iqp vss xs3.gp pwl(0 0 1n 0 {1n + 0.5p} {current} {1n + pulse_s} {current} {1n + pulse_s + 0.5p} 0)
Iqn xs3.gn vss pwl(0 0 1n 0 {1n + 0.5p} {current} {1n + pulse_s} {current} {1n + pulse_s + 0.5p} 0)

* At the default reltol the operating point leaves some 20 uV in the stored difference, which
* then relaxes through the window and would read as retention, so reltol is tightened.
.options reltol=1e-4

* The step comes 1 ns after the operating point, clear of the first small steps of the
* transient. The largest step is held at 20 ps as in the stage 1 bench.
.control
tran 20p 46n 0 20p

* PLATE NETWORK AND LOAD AS SIMULATED
let stage = 3
let gate_ohm = @rgatep[resistance]
let plate_ff = @cplatep[capacitance] * 1e15
let load_ff = @cldp[capacitance] * 1e15
print stage gate_ohm plate_ff load_ff

* STORED ERROR OVER THE 44 NS WINDOW
let held = (v(xs3.gp) - v(mid2p)) - (v(xs3.gn) - v(mid2n))
meas tran held_before find held at=1n
meas tran held_after find held at=1.0025n
meas tran held_end find held at=45.0025n
meas tran held_5 find held at=6.0025n
let keep_window = (held_end - held_before) / (held_after - held_before)
let keep_5ns = (held_5 - held_before) / (held_after - held_before)
let step_mv = (held_after - held_before) * 1e3
print step_mv keep_window keep_5ns
.endc
.end
