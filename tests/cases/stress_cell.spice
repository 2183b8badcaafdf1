* an inverter with a stacked NMOS and a wiring capacitor, for the stress tests
.subckt cell A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.15
XN2 n1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw0 Y VSS 1e-15
.ends

.subckt other B VSS
XN9 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
