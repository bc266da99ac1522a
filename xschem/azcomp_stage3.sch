v {xschem version=3.4.7 file_version=1.2
* azcomp_stage3: written by `cavaz build` from design/azcomp.toml
}
G {}
K {}
V {}
S {}
E {}
T {azcomp_stage3, written by cavaz build from design/azcomp.toml} -400 -300 0 0 0.4 0.4 {}
T {INPUT PAIR} 0 -160 0 0 0.3 0.3 {}
T {TAIL} 0 320 0 0 0.3 0.3 {}
T {LOADS} 0 560 0 0 0.3 0.3 {}
T {AUTO-ZERO SWITCHES} 0 800 0 0 0.3 0.3 {}
T {WELL SWITCHES} 0 1040 0 0 0.3 0.3 {}
T {OUTPUT EQUALISER} 0 1280 0 0 0.3 0.3 {}
T {COUPLING CAPACITORS} 0 1520 0 0 0.3 0.3 {}

C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=azb}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=eqb}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=wob}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=wvb}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA0
W=2.0
L=0.6
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMA0d lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMA0g lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMA0s lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMA0b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=MA1
W=2.0
L=0.6
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=lMA1d lab=outn}
C {devices/lab_pin.sym} 140 0 0 0 {name=lMA1g lab=gp}
C {devices/lab_pin.sym} 180 30 0 1 {name=lMA1s lab=tail}
C {devices/lab_pin.sym} 180 0 0 1 {name=lMA1b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MB0
W=2.0
L=0.6
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=lMB0d lab=outp}
C {devices/lab_pin.sym} -20 160 0 0 {name=lMB0g lab=gn}
C {devices/lab_pin.sym} 20 190 0 1 {name=lMB0s lab=tail}
C {devices/lab_pin.sym} 20 160 0 1 {name=lMB0b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 160 0 0 {name=MB1
W=2.0
L=0.6
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 130 0 1 {name=lMB1d lab=outp}
C {devices/lab_pin.sym} 140 160 0 0 {name=lMB1g lab=gn}
C {devices/lab_pin.sym} 180 190 0 1 {name=lMB1s lab=tail}
C {devices/lab_pin.sym} 180 160 0 1 {name=lMB1b lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MT0
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMT0d lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMT0g lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMT0s lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMT0b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 400 0 0 {name=MT1
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 370 0 1 {name=lMT1d lab=tail}
C {devices/lab_pin.sym} 140 400 0 0 {name=lMT1g lab=vbn}
C {devices/lab_pin.sym} 180 430 0 1 {name=lMT1s lab=vss}
C {devices/lab_pin.sym} 180 400 0 1 {name=lMT1b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=MT2
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 370 0 1 {name=lMT2d lab=tail}
C {devices/lab_pin.sym} 300 400 0 0 {name=lMT2g lab=vbn}
C {devices/lab_pin.sym} 340 430 0 1 {name=lMT2s lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=lMT2b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 400 0 0 {name=MT3
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 370 0 1 {name=lMT3d lab=tail}
C {devices/lab_pin.sym} 460 400 0 0 {name=lMT3g lab=vbn}
C {devices/lab_pin.sym} 500 430 0 1 {name=lMT3s lab=vss}
C {devices/lab_pin.sym} 500 400 0 1 {name=lMT3b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 400 0 0 {name=MT4
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 370 0 1 {name=lMT4d lab=tail}
C {devices/lab_pin.sym} 620 400 0 0 {name=lMT4g lab=vbn}
C {devices/lab_pin.sym} 660 430 0 1 {name=lMT4s lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=lMT4b lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=MDN
W=1.0
L=2.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=lMDNd lab=outn}
C {devices/lab_pin.sym} -20 640 0 0 {name=lMDNg lab=outn}
C {devices/lab_pin.sym} 20 610 0 1 {name=lMDNs lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=lMDNb lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 640 0 0 {name=MDP
W=1.0
L=2.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 670 0 1 {name=lMDPd lab=outp}
C {devices/lab_pin.sym} 140 640 0 0 {name=lMDPg lab=outp}
C {devices/lab_pin.sym} 180 610 0 1 {name=lMDPs lab=vdd}
C {devices/lab_pin.sym} 180 640 0 1 {name=lMDPb lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 640 0 0 {name=MBN0
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 670 0 1 {name=lMBN0d lab=outn}
C {devices/lab_pin.sym} 300 640 0 0 {name=lMBN0g lab=vbp}
C {devices/lab_pin.sym} 340 610 0 1 {name=lMBN0s lab=vdd}
C {devices/lab_pin.sym} 340 640 0 1 {name=lMBN0b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 640 0 0 {name=MBN1
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 670 0 1 {name=lMBN1d lab=outn}
C {devices/lab_pin.sym} 460 640 0 0 {name=lMBN1g lab=vbp}
C {devices/lab_pin.sym} 500 610 0 1 {name=lMBN1s lab=vdd}
C {devices/lab_pin.sym} 500 640 0 1 {name=lMBN1b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 640 0 0 {name=MBN2
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 670 0 1 {name=lMBN2d lab=outn}
C {devices/lab_pin.sym} 620 640 0 0 {name=lMBN2g lab=vbp}
C {devices/lab_pin.sym} 660 610 0 1 {name=lMBN2s lab=vdd}
C {devices/lab_pin.sym} 660 640 0 1 {name=lMBN2b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 640 0 0 {name=MBN3
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 670 0 1 {name=lMBN3d lab=outn}
C {devices/lab_pin.sym} 780 640 0 0 {name=lMBN3g lab=vbp}
C {devices/lab_pin.sym} 820 610 0 1 {name=lMBN3s lab=vdd}
C {devices/lab_pin.sym} 820 640 0 1 {name=lMBN3b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 640 0 0 {name=MBP0
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 670 0 1 {name=lMBP0d lab=outp}
C {devices/lab_pin.sym} 940 640 0 0 {name=lMBP0g lab=vbp}
C {devices/lab_pin.sym} 980 610 0 1 {name=lMBP0s lab=vdd}
C {devices/lab_pin.sym} 980 640 0 1 {name=lMBP0b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 640 0 0 {name=MBP1
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 670 0 1 {name=lMBP1d lab=outp}
C {devices/lab_pin.sym} 1100 640 0 0 {name=lMBP1g lab=vbp}
C {devices/lab_pin.sym} 1140 610 0 1 {name=lMBP1s lab=vdd}
C {devices/lab_pin.sym} 1140 640 0 1 {name=lMBP1b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 640 0 0 {name=MBP2
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 670 0 1 {name=lMBP2d lab=outp}
C {devices/lab_pin.sym} 1260 640 0 0 {name=lMBP2g lab=vbp}
C {devices/lab_pin.sym} 1300 610 0 1 {name=lMBP2s lab=vdd}
C {devices/lab_pin.sym} 1300 640 0 1 {name=lMBP2b lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 640 0 0 {name=MBP3
W=1.0
L=1.0
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 670 0 1 {name=lMBP3d lab=outp}
C {devices/lab_pin.sym} 1420 640 0 0 {name=lMBP3g lab=vbp}
C {devices/lab_pin.sym} 1460 610 0 1 {name=lMBP3s lab=vdd}
C {devices/lab_pin.sym} 1460 640 0 1 {name=lMBP3b lab=vdd}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=SA
W=1.0
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 910 0 1 {name=lSAd lab=gp}
C {devices/lab_pin.sym} -20 880 0 0 {name=lSAg lab=azb}
C {devices/lab_pin.sym} 20 850 0 1 {name=lSAs lab=outn}
C {devices/lab_pin.sym} 20 880 0 1 {name=lSAb lab=wa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 880 0 0 {name=SB
W=1.0
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 910 0 1 {name=lSBd lab=gn}
C {devices/lab_pin.sym} 140 880 0 0 {name=lSBg lab=azb}
C {devices/lab_pin.sym} 180 850 0 1 {name=lSBs lab=outp}
C {devices/lab_pin.sym} 180 880 0 1 {name=lSBb lab=wb}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=WOA
W=2.0
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1150 0 1 {name=lWOAd lab=wa}
C {devices/lab_pin.sym} -20 1120 0 0 {name=lWOAg lab=wob}
C {devices/lab_pin.sym} 20 1090 0 1 {name=lWOAs lab=outn}
C {devices/lab_pin.sym} 20 1120 0 1 {name=lWOAb lab=wa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 1120 0 0 {name=WOB
W=2.0
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1150 0 1 {name=lWOBd lab=wb}
C {devices/lab_pin.sym} 140 1120 0 0 {name=lWOBg lab=wob}
C {devices/lab_pin.sym} 180 1090 0 1 {name=lWOBs lab=outp}
C {devices/lab_pin.sym} 180 1120 0 1 {name=lWOBb lab=wb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1120 0 0 {name=WVA
W=2.0
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1150 0 1 {name=lWVAd lab=wa}
C {devices/lab_pin.sym} 300 1120 0 0 {name=lWVAg lab=wvb}
C {devices/lab_pin.sym} 340 1090 0 1 {name=lWVAs lab=vdd}
C {devices/lab_pin.sym} 340 1120 0 1 {name=lWVAb lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1120 0 0 {name=WVB
W=2.0
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1150 0 1 {name=lWVBd lab=wb}
C {devices/lab_pin.sym} 460 1120 0 0 {name=lWVBg lab=wvb}
C {devices/lab_pin.sym} 500 1090 0 1 {name=lWVBs lab=vdd}
C {devices/lab_pin.sym} 500 1120 0 1 {name=lWVBb lab=vdd}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1360 0 0 {name=EQ
W=4.0
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1390 0 1 {name=lEQd lab=outp}
C {devices/lab_pin.sym} -20 1360 0 0 {name=lEQg lab=eqb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=lEQs lab=outn}
C {devices/lab_pin.sym} 20 1360 0 1 {name=lEQb lab=wa}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C1P0
W=17.2
L=17.2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1570 0 1 {name=lC1P0t lab=gp}
C {devices/lab_pin.sym} 0 1630 0 1 {name=lC1P0b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=C1N0
W=17.2
L=17.2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1730 0 1 {name=lC1N0t lab=gn}
C {devices/lab_pin.sym} 0 1790 0 1 {name=lC1N0b lab=inn}
