v {xschem version=3.4.5 file_version=1.2}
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
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INM dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCM dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PH1 dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PH2 dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBNC dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBT dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VRN dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VRP dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBB dir=in}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=out}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTM dir=out}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=CMFB dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {INP} -75 -106 0 0 0.15 0.15 {}
T {INM} -75 -86 0 0 0.15 0.15 {}
T {VCM} -75 -66 0 0 0.15 0.15 {}
T {PH1} -75 -46 0 0 0.15 0.15 {}
T {PH2} -75 -26 0 0 0.15 0.15 {}
T {VBNC} -75 -6 0 0 0.15 0.15 {}
T {VBT} -75 14 0 0 0.15 0.15 {}
T {VBP} -75 34 0 0 0.15 0.15 {}
T {VRN} -75 54 0 0 0.15 0.15 {}
T {VRP} -75 74 0 0 0.15 0.15 {}
T {VBB} -75 94 0 0 0.15 0.15 {}
T {OUTP} 45 -106 0 0 0.15 0.15 {}
T {OUTM} 45 -86 0 0 0.15 0.15 {}
T {CMFB} 45 -66 0 0 0.15 0.15 {}
T {VDD} 5 -118 0 0 0.15 0.15 {}
T {VSS} 5 106 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 25 -140 0 0 0.2 0.2 {}
