* azcomp_preamp, extracted by Magic
.subckt azcomp_preamp inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss
X0 platep pcb inp xinputs_wcp sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 platep pc inp xinputs_wcp sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 platen pa inn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
Cw0 pc platep 2.1e-16
.ends azcomp_preamp
