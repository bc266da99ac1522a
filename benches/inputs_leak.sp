input gates of azcomp: static current into each input at full scale in both phases
.param inp_v=2.1 inn_v=1.2 az=1
Vsup vdd 0 {vdd}
Vgnd vss 0 0

* PHASES, az=1 in auto-zero and az=0 in compare
Vpa pa 0 {az * vdd}
Vpab pab 0 {(1 - az) * vdd}
Vpc pc 0 {(1 - az) * vdd}
Vpcb pcb 0 {az * vdd}
Vwab wab 0 {(1 - az) * vdd}
Vwcb wcb 0 {az * vdd}

* INPUTS
* The plates get no load, as in the block, where they drive only the coupling capacitors.
Vinp inp 0 {inp_v}
Vinn inn 0 {inn_v}
Xdut inp inn platep platen pa pab pc pcb wab wcb vdd vss azcomp_inputs

.control
set num_threads=1

* Currents are into the cell, in nA. At 27 C and below most of the few pA flow through ngspice's
* gmin (1e-12 S) across the junctions, so the figures there overstate the leakage.

* AUTO-ZERO, INP ABOVE INN
op
let az_pos_inp_na = -1e9 * i(vinp)
let az_pos_inn_na = -1e9 * i(vinn)
print az_pos_inp_na az_pos_inn_na

* AUTO-ZERO, INP BELOW INN
alterparam inp_v=1.2
alterparam inn_v=2.1
reset
op
let az_neg_inp_na = -1e9 * i(vinp)
let az_neg_inn_na = -1e9 * i(vinn)
print az_neg_inp_na az_neg_inn_na

* COMPARE, INP BELOW INN
alterparam az=0
reset
op
let compare_neg_inp_na = -1e9 * i(vinp)
let compare_neg_inn_na = -1e9 * i(vinn)
print compare_neg_inp_na compare_neg_inn_na

* COMPARE, INP ABOVE INN
alterparam inp_v=2.1
alterparam inn_v=1.2
reset
op
let compare_pos_inp_na = -1e9 * i(vinp)
let compare_pos_inn_na = -1e9 * i(vinn)
print compare_pos_inp_na compare_pos_inn_na

* LARGEST MAGNITUDE
let currents = vector(8)
let currents[0] = op1.az_pos_inp_na
let currents[1] = op1.az_pos_inn_na
let currents[2] = op2.az_neg_inp_na
let currents[3] = op2.az_neg_inn_na
let currents[4] = op3.compare_neg_inp_na
let currents[5] = op3.compare_neg_inn_na
let currents[6] = compare_pos_inp_na
let currents[7] = compare_pos_inn_na
let leak_na = vecmax(abs(currents))
print leak_na
.endc
.end
