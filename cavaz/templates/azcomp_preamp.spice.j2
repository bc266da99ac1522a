* azcomp_preamp: input gates, three stages and bias of azcomp, written by `cavaz build` from {{ source }}
.subckt azcomp_preamp inp inn outp outn pa pab pc pcb wab wcb az1b az2b az3b eqb wob wvb ibias vdd vss
Xinputs inp inn platep platen pa pab pc pcb wab wcb vdd vss azcomp_inputs
Xstage1 platep platen out1p out1n az1b eqb wob wvb ibias vbp vdd vss azcomp_stage1
Xstage2 out1p out1n out2p out2n az2b eqb wob wvb ibias vbp vdd vss azcomp_stage2
Xstage3 out2p out2n outp outn az3b eqb wob wvb ibias vbp vdd vss azcomp_stage3
Xbias ibias vbp vdd vss azcomp_bias
.ends azcomp_preamp
