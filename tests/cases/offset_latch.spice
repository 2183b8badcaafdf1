* Cut-down latch netlist for the offset study's tests
.subckt latch INP INM CLK Q QB VDD VSS
XM4 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=8 m=1
XM5 xm INM tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=8 m=1
XM6 om op xp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=1
XM7 op om xm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=1
XM8 om op VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
XM9 op om VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
.ends
