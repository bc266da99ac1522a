stage 1 of azcomp: gain at 1 kHz and 100 kHz in the compare state
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias

* COMPARE STATE, WELLS ON VDD
Vaz azb 0 {vdd}
Veq eqb 0 {vdd}
Vwo wob 0 {vdd}
Vwv wvb 0 0

* GATE BIAS
* With the wells on vdd nothing sets the coupled gates at DC. Each inductor holds its gate on
* the drain at the operating point and is open at 1 kHz. A resistor would be divided by the
* loop gain and put the high-pass corner near 1 kHz.
Lgp xdut.gp outn 1e9
Lgn xdut.gn outp 1e9

* INPUTS AT MID RANGE, DIFFERENTIAL AC
Vinp inp 0 dc 1.65 ac 0.5
Vinn inn 0 dc 1.65 ac -0.5

* NEXT STAGE THROUGH ITS COUPLING CAPACITOR
Cldp outp vss 83f
Cldn outn vss 83f

* STAGE SUPPLY, which carries exactly the tail current in compare
Vdut vdd vdd_dut 0
Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd_dut vss azcomp_stage1

.control
op
let gate_gp_v = v(xdut.gp)
let drain_gp_v = v(outn)
let gate_gn_v = v(xdut.gn)
let drain_gn_v = v(outp)
let tail_v = v(xdut.tail)
print gate_gp_v drain_gp_v gate_gn_v drain_gn_v tail_v
let tail_ua = i(vdut) * 1e6
let tail_nominal_ua = 30
let tail_error = tail_ua / tail_nominal_ua - 1
print tail_ua tail_error

ac lin 1 1k 1k
let gain_db = db(v(outp) - v(outn))
print gain_db

ac lin 1 100k 100k
let gain_100k_db = db(v(outp) - v(outn))
print gain_100k_db
let flatness_db = abs(ac1.gain_db - gain_100k_db)
print flatness_db
.endc
.end
