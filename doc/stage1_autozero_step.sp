stage 1 of azcomp: auto-zero loop settling after a differential step on the C1 plates
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/azcomp_stage1.spice
.include ../spice/azcomp_bias.spice
.temp 27
.param gate_ohm=2.2k plate_f=8f
.param step_v=5m
Vsup vdd 0 3.3
Vgnd vss 0 0

* AUTO-ZERO STATE, WELLS ON THE OUTPUTS
Vaz azb 0 0
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias

* INPUT GATES AS RESISTOR AND PLATE CAPACITANCE
Vsrcp srcp 0 pwl(0 1.65 1n 1.65 1.01n {1.65 + step_v})
Vsrcn srcn 0 pwl(0 1.65 1n 1.65 1.01n {1.65 - step_v})
Rgatep srcp inp {gate_ohm}
Rgaten srcn inn {gate_ohm}
Cplatep inp vss {plate_f}
Cplaten inn vss {plate_f}

Cldp outp vss 83f
Cldn outn vss 83f
Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage1

* The step comes 1 ns after the operating point, well clear of the small first steps of the
* transient. The maximum step is held at 20 ps, so the tail fit does not move with step control.
.control
tran 20p 42n 0 20p

* STORED ERROR
* C1 blocks DC, so the gates come back to where they were and the settled difference of gate
* and plate moves by exactly the differential source step. That step is also e(0+). A run to
* 300 ns at tt ended within 1e-5 of it.
let held = (v(xdut.gp) - v(inp)) - (v(xdut.gn) - v(inn))
let source = v(srcp) - v(srcn)
meas tran held_before find held at=1n
meas tran source_before find source at=1n
meas tran source_after find source at=2n
let start = source_after - source_before
let kept = (held - held_before + start) / start
meas tran kept_10 find kept at=11n
meas tran kept_20 find kept at=21n
meas tran kept_30 find kept at=31n
meas tran kept_40 find kept at=41n
let keep_10ns = kept_10
let keep_20ns = kept_20
let keep_30ns = kept_30
let keep_40ns = kept_40
print keep_10ns keep_20ns keep_30ns keep_40ns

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
