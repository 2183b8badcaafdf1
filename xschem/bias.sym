v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=inout}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VBT dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBP dir=out}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBNC dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSUM dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VRN dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VRP dir=out}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VBB dir=out}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {IBIAS} -75 -66 0 0 0.15 0.15 {}
T {VBT} 45 -66 0 0 0.15 0.15 {}
T {VBP} 45 -46 0 0 0.15 0.15 {}
T {VBNC} 45 -26 0 0 0.15 0.15 {}
T {VSUM} 45 -6 0 0 0.15 0.15 {}
T {VRN} 45 14 0 0 0.15 0.15 {}
T {VRP} 45 34 0 0 0.15 0.15 {}
T {VBB} 45 54 0 0 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 66 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 25 -100 0 0 0.2 0.2 {}
