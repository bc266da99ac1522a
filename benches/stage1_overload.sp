stage 1 of azcomp: stored error left by a full-scale input of either sign
.param inn_v=1.2 over_v=2.1
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias
Cldp outp vss 83f
Cldn outn vss 83f
Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage1

* PHASES
* An edge that opens a switch ends at its time in the period, one that closes a switch starts
* at it, so that the well switches break before they make. The wells start on the outputs, where
* the switch junctions set the coupled gates at the operating point, and their phases repeat
* from the first edge. The auto-zero switches close over 1 ns, because a 0.2 ns edge pulled each
* switched well through its switch's gate capacitance 0.38 V below the coupled gate at sf, -40 C,
* 3.0 V on the extracted cell (0.21 V with the slower edge), so the phase generator must drive
* azb low no faster.
Veq eqb 0 pwl(0 {vdd} 3n {vdd} 3.2n 0 9.8n 0 10n {vdd} 100n {vdd}) r=0
Vaz azb 0 pwl(0 {vdd} 10.1n {vdd} 11.1n 0 49.8n 0 50n {vdd} 100n {vdd}) r=0
Vwv wvb 0 pwl(0 {vdd} 3.9n {vdd} 55.1n {vdd} 55.3n 0 103.7n 0 103.9n {vdd}) r=3.9n
Vwo wob 0 pwl(0 0 4.2n 0 54.8n 0 55n {vdd} 104n {vdd} 104.2n 0) r=4.2n

* INPUTS
* Periods of 100 ns: six of zero input, three of full scale, one of zero. Each input is on the
* inp plate from 56 ns to 3 ns of the next period. The loops start from the operating point,
* so the rest figure is read in the sixth period, when decisions become valid. The stored
* difference is read at 55.9 ns, after the wells have reached vdd and before the plate moves.
* Each sign has its own run, because a step of inn would carry the gates over their wells.
Vinn inn 0 dc {inn_v} ac -0.5
Vinp inp 0 dc {inn_v} ac 0.5 pwl(0 {inn_v} 656n {inn_v} 656.2n {over_v} 703n {over_v} 703.2n {inn_v}
+ 756n {inn_v} 756.2n {over_v} 803n {over_v} 803.2n {inn_v} 856n {inn_v} 856.2n {over_v} 903n {over_v}
+ 903.2n {inn_v} 1000n {inn_v})

.control
set num_threads=1

* INP ABOVE INN
* The coupling is read with the wells on the outputs, where each switch junction adds to the
* gate's Miller capacitance. At tt it is 0.7% below the ac bench's figure with the wells on vdd.
ac lin 1 1k 1k
let coupling_pos = mag(v(xdut.gp) - v(xdut.gn))
print coupling_pos
tran 0.05n 1000n
let dgate = v(xdut.gp) - v(xdut.gn)
let forward_a = v(xdut.gp) - v(xdut.wa)
let forward_b = v(xdut.gn) - v(xdut.wb)
let forward = 0.5 * (forward_a + forward_b + abs(forward_a - forward_b))
meas tran dgate_rest find dgate at=555.9n
meas tran dgate_after find dgate at=955.9n
meas tran forward_peak max forward
meas tran forward_late max forward from=555.9n to=1000n
let overload_pos_mv = 1e3 * (dgate_after - dgate_rest) / ac1.coupling_pos
let forward_pos_v = forward_peak
let forward_late_pos_v = forward_late
print overload_pos_mv forward_pos_v

* INP BELOW INN
alterparam inn_v=2.1
alterparam over_v=1.2
reset
ac lin 1 1k 1k
let coupling_neg = mag(v(xdut.gp) - v(xdut.gn))
print coupling_neg
tran 0.05n 1000n
let dgate = v(xdut.gp) - v(xdut.gn)
let forward_a = v(xdut.gp) - v(xdut.wa)
let forward_b = v(xdut.gn) - v(xdut.wb)
let forward = 0.5 * (forward_a + forward_b + abs(forward_a - forward_b))
meas tran dgate_rest find dgate at=555.9n
meas tran dgate_after find dgate at=955.9n
meas tran forward_peak max forward
meas tran forward_late max forward from=555.9n to=1000n
let overload_neg_mv = 1e3 * (dgate_after - dgate_rest) / ac2.coupling_neg
let forward_neg_v = forward_peak
let forward_late_neg_v = forward_late
print overload_neg_mv forward_neg_v

* WORST OF BOTH
let overload_error_mv = tran1.overload_pos_mv
if abs(overload_neg_mv) > abs(tran1.overload_pos_mv)
  let overload_error_mv = overload_neg_mv
end
let forward_bias_v = tran1.forward_pos_v
if forward_neg_v > tran1.forward_pos_v
  let forward_bias_v = forward_neg_v
end
* The run's largest forward bias comes at the first equaliser edge, from the operating point.
* The full-scale periods and the one after them are printed apart for the overload note.
let forward_overload_v = tran1.forward_late_pos_v
if forward_late_neg_v > tran1.forward_late_pos_v
  let forward_overload_v = forward_late_neg_v
end
print overload_error_mv forward_bias_v forward_overload_v
.endc
.end
