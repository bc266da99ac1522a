preamplifier of azcomp: stored error left by a full-scale input of either sign
.param inn_v=1.2 over_v=2.1
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibias vdd ibias 5u
Xdut inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss azcomp_preamp
Cldp outp vss 30f
Cldn outn vss 30f

* GATE BIAS FOR THE AC
* With the wells on vdd nothing sets the coupled gates at DC, so each gate is held on its own
* drain by an inductor, as in the stage ac benches. In the transient an inductor moves its
* current by less than 1 fA over the run, so it is open there.
Lg1p xdut.xstage1.gp xdut.out1n 1e9
Lg1n xdut.xstage1.gn xdut.out1p 1e9
Lg2p xdut.xstage2.gp xdut.out2n 1e9
Lg2n xdut.xstage2.gn xdut.out2p 1e9
Lg3p xdut.xstage3.gp outn 1e9
Lg3n xdut.xstage3.gn outp 1e9

* INPUT GATES
* Every dc value below is the compare state, which the ac reads with the wells on vdd. From
* 3 ns the compare gates open, their wells leave inp, the auto-zero gate wells reach inn and the
* auto-zero gates close, each edge after the last. The plates must be on inn before the stage
* wells reach the outputs at 4 ns: with the auto-zero gates closing over 1 ns from 4.4 ns, a
* full-scale plate lifted stage 1's coupled gate 1.0 V over its well and stored -0.1 mV at tt.
* The reverse order ends with the compare gates closing at 56 ns, after the read at 55.45 ns.
Vpc pc 0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.2n 0 56n 0 56.2n {vdd} 100n {vdd}) r=0
Vpcb pcb 0 dc 0 pwl(0 0 3n 0 3.2n {vdd} 56n {vdd} 56.2n 0 100n 0) r=0
Vwcb wcb 0 dc 0 pwl(0 0 3.2n 0 3.3n {vdd} 55.85n {vdd} 56n 0 100n 0) r=0
Vwab wab 0 dc {vdd} pwl(0 {vdd} 3.3n {vdd} 3.5n 0 55.7n 0 55.85n {vdd} 100n {vdd}) r=0
Vpa pa 0 dc 0 pwl(0 0 3.5n 0 4n {vdd} 55.5n {vdd} 55.7n 0 100n 0) r=0
Vpab pab 0 dc {vdd} pwl(0 {vdd} 3.5n {vdd} 4n 0 55.5n 0 55.7n {vdd} 100n {vdd}) r=0

* STAGE PHASES
* The stage edges are those of the stage 1 overload bench. An opening edge ends at its time,
* a closing edge starts at it, and the auto-zero switches close over 1 ns to keep the switched
* wells from being pulled below their gates. The wells start on the outputs, where the switch
* junctions set the coupled gates at the operating point of the transient, and move to vdd at
* 1 ns, so that the first period's edges meet them where every later period's do.
Veq eqb 0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.2n 0 9.8n 0 10n {vdd} 100n {vdd}) r=0
Vaz1 az1b 0 dc {vdd} pwl(0 {vdd} 10.1n {vdd} 11.1n 0 49.8n 0 50n {vdd} 100n {vdd}) r=0
Vaz2 az2b 0 dc {vdd} pwl(0 {vdd} 10.1n {vdd} 11.1n 0 51.8n 0 52n {vdd} 100n {vdd}) r=0
Vaz3 az3b 0 dc {vdd} pwl(0 {vdd} 10.1n {vdd} 11.1n 0 53.8n 0 54n {vdd} 100n {vdd}) r=0
Vwv wvb 0 dc 0 pwl(0 {vdd} 1.3n {vdd} 1.5n 0 3.7n 0 3.9n {vdd} 55.1n {vdd} 55.3n 0 103.7n 0 103.9n {vdd}) r=3.9n
Vwo wob 0 dc {vdd} pwl(0 0 1n 0 1.2n {vdd} 4n {vdd} 4.2n 0 54.8n 0 55n {vdd} 104n {vdd} 104.2n 0) r=4.2n

* INPUTS
* Six periods of zero input, three of full scale, one of zero. A full-scale inp rises as its
* gate closes at 56 ns and falls at 6 ns of the next period, so that the plate leaves full
* scale through the auto-zero gate as in the block. inp must not fall while the compare gate
* well is still on it, or the floating plate forward-biases into that well.
Vinn inn 0 dc {inn_v} ac -0.5
Vinp inp 0 dc {inn_v} ac 0.5 pwl(0 {inn_v} 656n {inn_v} 656.2n {over_v} 706n {over_v} 706.2n {inn_v}
+ 756n {inn_v} 756.2n {over_v} 806n {over_v} 806.2n {inn_v} 856n {inn_v} 856.2n {over_v} 906n {over_v}
+ 906.2n {inn_v} 1000n {inn_v})

.control
set num_threads=1

* INP ABOVE INN
* Each stage's stored difference is referred to the input by the gain from the input to its
* own coupled gates, read by an ac in the compare state with the wells on vdd. That is the
* coupling of stage 1, times each earlier stage's gain and the next coupling. The three
* referred differences add as one input offset, so their sum is the stored error.
ac lin 1 1k 1k
let coupling1 = mag(v(xdut.xstage1.gp) - v(xdut.xstage1.gn))
let coupling2 = mag(v(xdut.xstage2.gp) - v(xdut.xstage2.gn))
let coupling3 = mag(v(xdut.xstage3.gp) - v(xdut.xstage3.gn))
print coupling1 coupling2 coupling3

* The rest is read in the sixth period, and each phase after a full-scale one at the same
* 55.45 ns, when every stage is released, the switch wells are on vdd and both plates are
* still on inn.
tran 0.05n 1000n
let d1 = v(xdut.xstage1.gp) - v(xdut.xstage1.gn)
let d2 = v(xdut.xstage2.gp) - v(xdut.xstage2.gn)
let d3 = v(xdut.xstage3.gp) - v(xdut.xstage3.gn)
meas tran d1_rest find d1 at=555.45n
meas tran d2_rest find d2 at=555.45n
meas tran d3_rest find d3 at=555.45n
meas tran d1_a find d1 at=755.45n
meas tran d2_a find d2 at=755.45n
meas tran d3_a find d3 at=755.45n
meas tran d1_b find d1 at=855.45n
meas tran d2_b find d2 at=855.45n
meas tran d3_b find d3 at=855.45n
meas tran d1_c find d1 at=955.45n
meas tran d2_c find d2 at=955.45n
meas tran d3_c find d3 at=955.45n
let w1 = 1e3 / ac1.coupling1
let w2 = 1e3 / ac1.coupling2
let w3 = 1e3 / ac1.coupling3
let stored_pos_a_mv = (d1_a - d1_rest) * w1 + (d2_a - d2_rest) * w2 + (d3_a - d3_rest) * w3
let stored_pos_b_mv = (d1_b - d1_rest) * w1 + (d2_b - d2_rest) * w2 + (d3_b - d3_rest) * w3
let stored_pos_c_mv = (d1_c - d1_rest) * w1 + (d2_c - d2_rest) * w2 + (d3_c - d3_rest) * w3
let stage1_pos_mv = (d1_c - d1_rest) * w1
print stored_pos_a_mv stored_pos_b_mv stored_pos_c_mv stage1_pos_mv

* forward bias, the largest of the six gate junctions at each step, and from the first
* full-scale phase on
let fa1 = v(xdut.xstage1.gp) - v(xdut.xstage1.wa)
let fb1 = v(xdut.xstage1.gn) - v(xdut.xstage1.wb)
let f1 = 0.5 * (fa1 + fb1 + abs(fa1 - fb1))
let fa2 = v(xdut.xstage2.gp) - v(xdut.xstage2.wa)
let fb2 = v(xdut.xstage2.gn) - v(xdut.xstage2.wb)
let f2 = 0.5 * (fa2 + fb2 + abs(fa2 - fb2))
let fa3 = v(xdut.xstage3.gp) - v(xdut.xstage3.wa)
let fb3 = v(xdut.xstage3.gn) - v(xdut.xstage3.wb)
let f3 = 0.5 * (fa3 + fb3 + abs(fa3 - fb3))
let f12 = 0.5 * (f1 + f2 + abs(f1 - f2))
let forward = 0.5 * (f12 + f3 + abs(f12 - f3))
meas tran forward_peak max forward
meas tran forward_late max forward from=655.45n to=1000n
let forward_pos_v = forward_peak
let forward_late_pos_v = forward_late
print forward_pos_v forward_late_pos_v

* worst of the three phases
let overload_pos_mv = stored_pos_a_mv
if abs(stored_pos_b_mv) > abs(overload_pos_mv)
  let overload_pos_mv = stored_pos_b_mv
end
if abs(stored_pos_c_mv) > abs(overload_pos_mv)
  let overload_pos_mv = stored_pos_c_mv
end

* INP BELOW INN
alterparam inn_v=2.1
alterparam over_v=1.2
reset
ac lin 1 1k 1k
let coupling1 = mag(v(xdut.xstage1.gp) - v(xdut.xstage1.gn))
let coupling2 = mag(v(xdut.xstage2.gp) - v(xdut.xstage2.gn))
let coupling3 = mag(v(xdut.xstage3.gp) - v(xdut.xstage3.gn))
print coupling1 coupling2 coupling3

tran 0.05n 1000n
let d1 = v(xdut.xstage1.gp) - v(xdut.xstage1.gn)
let d2 = v(xdut.xstage2.gp) - v(xdut.xstage2.gn)
let d3 = v(xdut.xstage3.gp) - v(xdut.xstage3.gn)
meas tran d1_rest find d1 at=555.45n
meas tran d2_rest find d2 at=555.45n
meas tran d3_rest find d3 at=555.45n
meas tran d1_a find d1 at=755.45n
meas tran d2_a find d2 at=755.45n
meas tran d3_a find d3 at=755.45n
meas tran d1_b find d1 at=855.45n
meas tran d2_b find d2 at=855.45n
meas tran d3_b find d3 at=855.45n
meas tran d1_c find d1 at=955.45n
meas tran d2_c find d2 at=955.45n
meas tran d3_c find d3 at=955.45n
let w1 = 1e3 / ac2.coupling1
let w2 = 1e3 / ac2.coupling2
let w3 = 1e3 / ac2.coupling3
let stored_neg_a_mv = (d1_a - d1_rest) * w1 + (d2_a - d2_rest) * w2 + (d3_a - d3_rest) * w3
let stored_neg_b_mv = (d1_b - d1_rest) * w1 + (d2_b - d2_rest) * w2 + (d3_b - d3_rest) * w3
let stored_neg_c_mv = (d1_c - d1_rest) * w1 + (d2_c - d2_rest) * w2 + (d3_c - d3_rest) * w3
let stage1_neg_mv = (d1_c - d1_rest) * w1
print stored_neg_a_mv stored_neg_b_mv stored_neg_c_mv stage1_neg_mv

let fa1 = v(xdut.xstage1.gp) - v(xdut.xstage1.wa)
let fb1 = v(xdut.xstage1.gn) - v(xdut.xstage1.wb)
let f1 = 0.5 * (fa1 + fb1 + abs(fa1 - fb1))
let fa2 = v(xdut.xstage2.gp) - v(xdut.xstage2.wa)
let fb2 = v(xdut.xstage2.gn) - v(xdut.xstage2.wb)
let f2 = 0.5 * (fa2 + fb2 + abs(fa2 - fb2))
let fa3 = v(xdut.xstage3.gp) - v(xdut.xstage3.wa)
let fb3 = v(xdut.xstage3.gn) - v(xdut.xstage3.wb)
let f3 = 0.5 * (fa3 + fb3 + abs(fa3 - fb3))
let f12 = 0.5 * (f1 + f2 + abs(f1 - f2))
let forward = 0.5 * (f12 + f3 + abs(f12 - f3))
meas tran forward_peak max forward
meas tran forward_late max forward from=655.45n to=1000n
let forward_neg_v = forward_peak
let forward_late_neg_v = forward_late
print forward_neg_v forward_late_neg_v

let overload_neg_mv = stored_neg_a_mv
if abs(stored_neg_b_mv) > abs(overload_neg_mv)
  let overload_neg_mv = stored_neg_b_mv
end
if abs(stored_neg_c_mv) > abs(overload_neg_mv)
  let overload_neg_mv = stored_neg_c_mv
end

* WORST OF BOTH
let overload_error_mv = tran1.overload_pos_mv
if abs(overload_neg_mv) > abs(tran1.overload_pos_mv)
  let overload_error_mv = overload_neg_mv
end
let forward_bias_v = tran1.forward_pos_v
if forward_neg_v > tran1.forward_pos_v
  let forward_bias_v = forward_neg_v
end
let forward_overload_v = tran1.forward_late_pos_v
if forward_late_neg_v > tran1.forward_late_pos_v
  let forward_overload_v = forward_late_neg_v
end
print overload_error_mv forward_bias_v forward_overload_v
.endc
.end
