v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W=1 here is text, not an attribute \{M1\}} 0 -100 0 0 0.3 0.3 {}
N 20 230 20 250 {lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
