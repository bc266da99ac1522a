* azcomp_pair: common-centroid input pair as the stage generator draws it, written by `cavaz build`
.subckt azcomp_pair da db ga gb s vss
XMA0 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMA1 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMA2 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMA3 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB0 db gb s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB1 db gb s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2 db gb s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB3 db gb s vss sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=2.0 AD=1.45 AS=1.45 PD=10.58 PS=10.58
.ends azcomp_pair
