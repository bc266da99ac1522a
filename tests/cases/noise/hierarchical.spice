* Two input gates, one level down from the chain cell and one more inside it
.subckt azcomp_preamp inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss
Xgates inp inn platep platen pa pab pc pcb vdd vss gates
Xload platep platen outp outn pc ibias vdd vss load
.ends azcomp_preamp

.subckt gates inp inn platep platen pa pab pc pcb vdd vss
Xside_p inp platep pc pcb pa vdd vss side
Xside_n inn platen pc pcb pa vdd vss side
.ends gates

.subckt side input plate on onb reset vdd vss
XN0 plate on input vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XP0 plate onb input vdd sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5
XR0 plate reset vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5
.ends side

* The pc-gated NMOS here carries the bias current, so it is on but not at rest
.subckt load inp inn outp outn enable ibias vdd vss
XT0 ibias enable tail vss sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0
XP1 outp on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=1.0
C1 inp outp 1p
R1 inn outn 1k
.ends load
