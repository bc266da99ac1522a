azcomp preamplifier chain: gain, gate bias and supply rejection in the compare state
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibias vdd ibias 5u

* COMPARE STATE, INPUT GATES ON INP AND INN, WELLS ON VDD
Vpa pa 0 0
Vpab pab 0 {vdd}
Vpc pc 0 {vdd}
Vpcb pcb 0 0
Vwab wab 0 {vdd}
Vwcb wcb 0 0
Vaz1 az1b 0 {vdd}
Vaz2 az2b 0 {vdd}
Vaz3 az3b 0 {vdd}
Veq eqb 0 {vdd}
Vwo wob 0 {vdd}
Vwv wvb 0 0

* GATE BIAS
* With the wells on vdd nothing sets the coupled gates at DC. Each inductor holds its gate on
* the drain at the operating point and is open at 1 kHz. A resistor would be divided by the
* loop gain and put the high-pass corner near 1 kHz.
Lg1p xdut.xstage1.gp xdut.out1n 1e9
Lg1n xdut.xstage1.gn xdut.out1p 1e9
Lg2p xdut.xstage2.gp xdut.out2n 1e9
Lg2n xdut.xstage2.gn xdut.out2p 1e9
Lg3p xdut.xstage3.gp outn 1e9
Lg3n xdut.xstage3.gn outp 1e9

* INPUTS AT MID RANGE, DIFFERENTIAL AC
Vinp inp 0 dc 1.65 ac 0.5
Vinn inn 0 dc 1.65 ac -0.5

* LATCH INPUT
Cldp outp vss 30f
Cldn outn vss 30f

Xdut inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss azcomp_preamp

.control
op

* GATES AGAINST THEIR DRAINS
let gate1p_v = v(xdut.xstage1.gp)
let drain1p_v = v(xdut.out1n)
let gate1n_v = v(xdut.xstage1.gn)
let drain1n_v = v(xdut.out1p)
let gate2p_v = v(xdut.xstage2.gp)
let drain2p_v = v(xdut.out2n)
let gate2n_v = v(xdut.xstage2.gn)
let drain2n_v = v(xdut.out2p)
let gate3p_v = v(xdut.xstage3.gp)
let drain3p_v = v(outn)
let gate3n_v = v(xdut.xstage3.gn)
let drain3n_v = v(outp)
print gate1p_v drain1p_v gate1n_v drain1n_v
print gate2p_v drain2p_v gate2n_v drain2n_v
print gate3p_v drain3p_v gate3n_v drain3n_v
let gate1p_error_mv = 1e3 * abs(gate1p_v - drain1p_v)
let gate1n_error_mv = 1e3 * abs(gate1n_v - drain1n_v)
let gate2p_error_mv = 1e3 * abs(gate2p_v - drain2p_v)
let gate2n_error_mv = 1e3 * abs(gate2n_v - drain2n_v)
let gate3p_error_mv = 1e3 * abs(gate3p_v - drain3p_v)
let gate3n_error_mv = 1e3 * abs(gate3n_v - drain3n_v)

* WORST GATE, the larger of a and b taken as (a + b + |a - b|) / 2
let worst1_mv = (gate1p_error_mv + gate1n_error_mv + abs(gate1p_error_mv - gate1n_error_mv)) / 2
let worst2_mv = (gate2p_error_mv + gate2n_error_mv + abs(gate2p_error_mv - gate2n_error_mv)) / 2
let worst3_mv = (gate3p_error_mv + gate3n_error_mv + abs(gate3p_error_mv - gate3n_error_mv)) / 2
let worst12_mv = (worst1_mv + worst2_mv + abs(worst1_mv - worst2_mv)) / 2
let gate_error_mv = (worst12_mv + worst3_mv + abs(worst12_mv - worst3_mv)) / 2
print gate_error_mv

* CHAIN GAIN
ac lin 1 1k 1k
let gain_db = db(v(outp) - v(outn))
let stage1_db = db(v(xdut.out1p) - v(xdut.out1n))
let stage2_db = db(v(xdut.out2p) - v(xdut.out2n)) - stage1_db
let stage3_db = gain_db - stage1_db - stage2_db
print gain_db stage1_db stage2_db stage3_db

ac lin 1 100k 100k
let gain_100k_db = db(v(outp) - v(outn))
print gain_100k_db
let flatness_db = abs(ac1.gain_db - gain_100k_db)
print flatness_db

* SUPPLY REJECTION
ac lin 1 1meg 1meg
let signal_db = db(v(outp) - v(outn))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 1meg 1meg
let supply_db = db(v(outp) - v(outn))
let gain_1meg_db = ac3.signal_db
let psrr_db = gain_1meg_db - supply_db
print gain_1meg_db supply_db psrr_db
.endc
.end
