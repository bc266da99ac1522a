azcomp preamplifier chain: compare-state noise with the input gates' fully-on NMOS as resistors
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/azcomp_stage1.spice
.include ../spice/azcomp_stage2.spice
.include ../spice/azcomp_stage3.spice
.include ../spice/azcomp_bias.spice
.temp 27
.param vdd=3.3

* INPUT GATES WITH RESISTORS FOR XNCP0 AND XNCN0
* A copy of azcomp_inputs as built for trial 343 of design/azcomp.toml (one NMOS finger and two PMOS
* fingers of 5/0.5 um per gate). It must be redone by hand if the gate sizes change. Each resistor
* takes the replica's resistance below before the noise runs.
.subckt inputs_resistive inp inn platep platen pa pab pc pcb wab wcb vdd vss
XNAP0 platep pa inn vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPAP0 platep pab inn wap sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPAP1 platep pab inn wap sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XWIAP wap wab inn wap sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XWVAP wap wcb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNAN0 platen pa inn vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPAN0 platen pab inn wan sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPAN1 platen pab inn wan sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XWIAN wan wab inn wan sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XWVAN wan wcb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
RNCP0 platep inp 1k
XPCP0 platep pcb inp wcp sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPCP1 platep pcb inp wcp sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XWICP wcp wcb inp wcp sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XWVCP wcp wab vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
RNCN0 platen inn 1k
XPCN0 platen pcb inn wcn sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPCN1 platen pcb inn wcn sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XWICN wcn wcb inn wcn sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XWVCN wcn wab vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
.ends inputs_resistive

* CHAIN WITH THOSE INPUT GATES, as azcomp_preamp
.subckt preamp_resistive inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss
Xinputs inp inn platep platen pa pab pc pcb wab wcb vdd vss inputs_resistive
Xstage1 platep platen out1p out1n az1b eqb wob wvb ibias vbp vdd vss azcomp_stage1
Xstage2 out1p out1n out2p out2n az2b eqb wob wvb ibias vbp vdd vss azcomp_stage2
Xstage3 out2p out2n outp outn az3b eqb wob wvb ibias vbp vdd vss azcomp_stage3
Xbias ibias vbp vdd vss azcomp_bias
.ends preamp_resistive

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

* GATE BIAS, noiseless inductors from each coupled gate to its drain
Lg1p xdut.xstage1.gp xdut.out1n 1e9
Lg1n xdut.xstage1.gn xdut.out1p 1e9
Lg2p xdut.xstage2.gp xdut.out2n 1e9
Lg2n xdut.xstage2.gn xdut.out2p 1e9
Lg3p xdut.xstage3.gp outn 1e9
Lg3n xdut.xstage3.gn outp 1e9

* INPUTS AT MID RANGE, DIFFERENTIAL SOURCE FOR THE INPUT REFERENCE
Vinn inn 0 dc 1.65
Vdiff inp inn dc 0 ac 1

* LATCH INPUT
Cldp outp vss 30f
Cldn outn vss 30f

* REPLICA OF XNCP0
* Both ends rest on inn at DC, as the real device's do (vds below 1 pV). The resistance is read
* with an AC current at 1 kHz, not as 1/gds, because the kit puts diffusion resistors (rsh times
* nrd and nrs, 26 ohm here) in series with the channel and gds leaves them out.
Xreplica replica pc inn vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
Iprobe inn replica dc 0 ac 0

Xdut inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss preamp_resistive

.control
set num_threads=1
set sqrnoise

* RESISTANCE OF THE REPLICA
alter @vdiff[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
let r_device = real(v(replica) - v(inn))
let r_channel = 1 / @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[gds]
let vgs_replica = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let vth_replica = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[vth]
print r_device r_channel vgs_replica vth_replica
alter @iprobe[acmag] = 0
alter @vdiff[acmag] = 1
alter @r.xdut.xinputs.rncp0[resistance] = $&r_device
alter @r.xdut.xinputs.rncn0[resistance] = $&r_device
let r_placed_p = @r.xdut.xinputs.rncp0[resistance]
let r_placed_n = @r.xdut.xinputs.rncn0[resistance]
print r_placed_p r_placed_n

* NOISE, THEN AGAIN WITH THE RESISTORS NOISELESS
* The first total is kept in a variable because the second run opens new plots.
noise v(outp,outn) vdiff dec 20 1k 10meg 1
set total = $&inoise_total
alter @r.xdut.xinputs.rncp0[noisy] = 0
alter @r.xdut.xinputs.rncn0[noisy] = 0
noise v(outp,outn) vdiff dec 20 1k 10meg 1
let vn_compare_uvrms = 1e6 * sqrt($total)
let vn_resistors_uvrms = 1e6 * sqrt($total - inoise_total)
print vn_compare_uvrms vn_resistors_uvrms
.endc
.end
