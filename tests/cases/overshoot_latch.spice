* Cut-down latch netlist for the overshoot study's tests, one input piece drawn with xp as its source
.subckt latch INP INM CLK Q QB VDD VSS
XM1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XM2 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM3 tail clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 m=1
XM4 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=4 m=1
X9 tail INP xp VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=4 m=1
XM5 xm INM tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=8 m=1
XM10 om clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM11 op clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM12 xp clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
X27 VDD clkb xm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends
