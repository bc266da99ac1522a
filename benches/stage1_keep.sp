stage 1 of azcomp: auto-zero retention after a differential step on the C1 plates
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias

* AUTO-ZERO STATE, WELLS ON THE OUTPUTS
Vaz azb 0 0
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

* INPUT GATES AS RESISTOR AND PLATE CAPACITANCE
* One resistor and one plate capacitance hold at every corner, so the run shows what the
* stage itself does to the retention. Both are the model's input gate of design/azcomp.toml
* [inputs] at tt, 27 C, 3.3 V (cavaz preamp.input_gate), 1120.3 ohm and 11.88 fF.
.param step_v=5m
Vsrcp srcp 0 pwl(0 1.65 1n 1.65 1.01n {1.65 + step_v})
Vsrcn srcn 0 pwl(0 1.65 1n 1.65 1.01n {1.65 - step_v})
Rgatep srcp inp 1.12028k
Rgaten srcn inn 1.12028k
Cplatep inp vss 11.8796f
Cplaten inn vss 11.8796f

* NEXT STAGE THROUGH ITS COUPLING CAPACITOR
Cldp outp vss 83f
Cldn outn vss 83f

Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage1

* The step comes 1 ns after the operating point, clear of the first small steps of the
* transient. The largest step is held at 20 ps, so the tail fit does not move with step control.
.control
tran 20p 42n 0 20p

* PLATE NETWORK AS SIMULATED
let gate_ohm = @rgatep[resistance]
let plate_ff = @cplatep[capacitance] * 1e15
print gate_ohm plate_ff

* STORED ERROR
* C1 blocks DC, so the settled difference of gate and plate moves by exactly the differential
* source step, which is also e(0+).
let held = (v(xdut.gp) - v(inp)) - (v(xdut.gn) - v(inn))
let source = v(srcp) - v(srcn)
meas tran held_before find held at=1n
meas tran source_before find source at=1n
meas tran source_after find source at=2n
let start = source_after - source_before
let kept = (held - held_before + start) / start
meas tran kept_40 find kept at=41n
let keep_40ns = kept_40
print keep_40ns

* TAIL FIT, 15 TO 40 NS AFTER THE STEP
linearize kept
let window = (time ge 16n) * (time le 41n)
let logged = ln(abs(kept))
let share = mean(window)
let time_mean = mean(window * time) / share
let logged_mean = mean(window * logged) / share
let spread = mean(window * (time - time_mean) * (time - time_mean)) / share
let slope = mean(window * (time - time_mean) * (logged - logged_mean)) / share / spread
let tau_ns = -1e9 / slope
print tau_ns
.endc
.end
