* azcomp_preamp, extracted by Magic
.subckt azcomp_preamp inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss
X0 platep pab inn xinputs_wap sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 inp pc platep vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58
+ as=1.45 ps=10.58 w=5 l=0.5
X2 xstage1_gp platep sky130_fd_pr__cap_mim_m3_1 l=23.6 w=23.6
X3 platen pa inn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 out1n xstage1_gp xstage1_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.6
X5 platen pc inn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X6 platep pcb inp xinputs_wcp sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X7 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=0.6
Cw0 pc platep 2.1e-16
Cw1 xstage1_gp vss 1.3e-15
Rtie0 outp outp 1m
.ends azcomp_preamp
