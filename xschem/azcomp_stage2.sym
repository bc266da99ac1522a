v {xschem version=3.4.7 file_version=1.2
* azcomp_stage2: written by `cavaz build` from design/azcomp.toml
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=inp dir=in}
T {inp} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
T {inn} -75 -106 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=azb dir=in}
T {azb} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=eqb dir=in}
T {eqb} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=wob dir=in}
T {wob} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=wvb dir=in}
T {wvb} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbn dir=in}
T {vbn} -75 94 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbp dir=in}
T {vbp} -75 134 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 4 -116 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 4 104 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 0 0 0 0.25 0.25 {hcenter=true}
