v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IBIAS dir=inout}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VBT dir=out}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VBP dir=out}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VBN dir=out}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBNC dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSUM dir=out}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VRN dir=out}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VRP dir=out}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VBB dir=out}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {IBIAS} -75 -76 0 0 0.15 0.15 {}
T {VBT} 45 -76 0 0 0.15 0.15 {}
T {VBP} 45 -56 0 0 0.15 0.15 {}
T {VBN} 45 -36 0 0 0.15 0.15 {}
T {VBNC} 45 -16 0 0 0.15 0.15 {}
T {VSUM} 45 4 0 0 0.15 0.15 {}
T {VRN} 45 24 0 0 0.15 0.15 {}
T {VRP} 45 44 0 0 0.15 0.15 {}
T {VBB} 45 64 0 0 0.15 0.15 {}
T {VDD} 5 -88 0 0 0.15 0.15 {}
T {VSS} 5 76 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 25 -110 0 0 0.2 0.2 {}
