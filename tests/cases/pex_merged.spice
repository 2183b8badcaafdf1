* Hand case of the merged extraction: Magic's merged netlist, one finger's junctions kept
.subckt hand A B S D G VSS VDD
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5 M=4
X1 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5 M=3
X2 B G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 D G S A sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 A VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.6
C0 A B 0.5f
C1 S D 1.23456p
C2 D G 0
C3 A VSS 2.5f $ **FLOATING
.ends
