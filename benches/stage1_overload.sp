stage 1 of azcomp: stored error left by a full-scale input
* Bias mirrors copy the stage's own tail and bleeder devices (design/azcomp.toml, [stage1]).
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ibn vdd vbn 21.1u
XNB0 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=2.0
XNB1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=2.0
XNB2 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=2.0
XNB3 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=2.0
Ibp vbp vss 9.21015u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=4.0
Cldp outp vss 71f
Cldn outn vss 71f
Xdut inp inn outp outn azb vbn vbp vdd vss azcomp_stage1

* PHASES AND INPUTS
* Periods of 100 ns: zero input, full scale (inp 2.1 V, inn 1.2 V), zero, +1 mV.
* The switches close 3 ns into each period and open at 50 ns, and inp moves at 56 ns.
Vaz azb 0 pwl(0 {vdd} 3n {vdd} 3.5n 0 50n 0 50.5n {vdd} 100n {vdd}) r=0
Vinn inn 0 dc 1.2 ac -0.5
Vinp inp 0 dc 1.2 ac 0.5 pwl(0 1.2 156n 1.2 156.5n 2.1 203n 2.1 203.5n 1.2
+ 356n 1.2 356.5n 1.201 400n 1.201)

.control
set num_threads=1

* GAIN AND COUPLING IN COMPARE
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let coupling = mag(v(xdut.gp) - v(xdut.gn))
print gain coupling

* FOUR PERIODS
tran 0.1n 400n
let dout = v(outp) - v(outn)
let dgate = v(xdut.gp) - v(xdut.gn)
let over = v(xdut.gp) - v(outn)

* GATES AT THE END OF THE FIRST AUTO-ZERO
meas tran az_gate_gp_v find v(xdut.gp) at=49.9n
meas tran az_drain_gp_v find v(outn) at=49.9n

* OVERLOAD
meas tran gp_peak max v(xdut.gp) from=156n to=203n
meas tran gp_end find v(xdut.gp) at=202.9n
meas tran over_peak_v max over from=156n to=203n
let gp_droop_v = gp_peak - gp_end
print gp_droop_v

* STORED AT EACH RELEASE
meas tran dgate_ref find dgate at=55n
meas tran dgate_after find dgate at=255n
meas tran dgate_next find dgate at=355n
meas tran dout_ref find dout at=99.5n
meas tran dout_after find dout at=299.5n

* REFERRED TO THE INPUT
* A large stored error saturates the output, so the stored gate difference over the
* coupling factor is the figure used. The output over the gain agrees only while linear.
let overload_error_mv = 1e3 * (dgate_after - dgate_ref) / ac1.coupling
let second_period_error_mv = 1e3 * (dgate_next - dgate_ref) / ac1.coupling
let output_method_mv = 1e3 * (dout_after - dout_ref) / ac1.gain
print overload_error_mv second_period_error_mv output_method_mv
.endc
.end
