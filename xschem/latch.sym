v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 20 -50 30 {}
L 4 -50 30 -60 40 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INM dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CLK dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
B 5 77.5 27.5 82.5 32.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 25 -80 0 0 0.2 0.2 {}
T {INP} -55 -36 0 0 0.15 0.15 {}
T {INM} -55 -6 0 0 0.15 0.15 {}
T {CLK} -45 24 0 0 0.15 0.15 {}
T {Q} 45 -36 0 0 0.15 0.15 {}
T {QB} 38 24 0 0 0.15 0.15 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 46 0 0 0.15 0.15 {}
