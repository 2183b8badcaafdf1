v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=INP dir=in}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=INM dir=in}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VCM dir=in}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PH1 dir=in}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PH2 dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBNC dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBT dir=in}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBP dir=in}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VRN dir=in}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VRP dir=in}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VBB dir=in}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=OUTP dir=out}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=OUTM dir=out}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=CMFB dir=inout}
L 4 0 -150 0 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
L 4 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {INP} -75 -116 0 0 0.15 0.15 {}
T {INM} -75 -96 0 0 0.15 0.15 {}
T {VCM} -75 -76 0 0 0.15 0.15 {}
T {PH1} -75 -56 0 0 0.15 0.15 {}
T {PH2} -75 -36 0 0 0.15 0.15 {}
T {VBN} -75 -16 0 0 0.15 0.15 {}
T {VBNC} -75 4 0 0 0.15 0.15 {}
T {VBT} -75 24 0 0 0.15 0.15 {}
T {VBP} -75 44 0 0 0.15 0.15 {}
T {VRN} -75 64 0 0 0.15 0.15 {}
T {VRP} -75 84 0 0 0.15 0.15 {}
T {VBB} -75 104 0 0 0.15 0.15 {}
T {OUTP} 45 -116 0 0 0.15 0.15 {}
T {OUTM} 45 -96 0 0 0.15 0.15 {}
T {CMFB} 45 -76 0 0 0.15 0.15 {}
T {VDD} 5 -128 0 0 0.15 0.15 {}
T {VSS} 5 116 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 25 -150 0 0 0.2 0.2 {}
