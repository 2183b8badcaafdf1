v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors from IBIAS, the amplifier gate biases under replica cascodes held 0.2 V from the rails, VSUM from an input device of the pair density over 0.2 V, booster references} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -160 0 0 {name=p2 lab=VBT}
C {opin.sym} -400 -120 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -80 0 0 {name=p4 lab=VBNC}
C {opin.sym} -400 -40 0 0 {name=p5 lab=VSUM}
C {opin.sym} -400 0 0 0 {name=p6 lab=VRN}
C {opin.sym} -400 40 0 0 {name=p7 lab=VRP}
C {opin.sym} -400 80 0 0 {name=p8 lab=VBB}
C {iopin.sym} -400 120 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MM0
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MM1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=pm}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MP0
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 0 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=pm}
C {lab_pin.sym} 340 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MB0
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MP1
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l17 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=pm}
C {lab_pin.sym} 660 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MM4
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=pc}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MPC
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 0 {name=l25 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 120 0 0 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 90 0 0 {name=l27 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 120 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 120 0 0 {name=R3
L=2.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 160 90 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 150 0 0 {name=l30 sig_type=std_logic lab=rp}
C {lab_pin.sym} 140 120 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 120 0 0 {name=MP6
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 150 0 0 {name=l32 sig_type=std_logic lab=nc}
C {lab_pin.sym} 300 120 0 0 {name=l33 sig_type=std_logic lab=pm}
C {lab_pin.sym} 340 90 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 120 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 120 0 0 {name=MNC
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 90 0 0 {name=l36 sig_type=std_logic lab=nc}
C {lab_pin.sym} 460 120 0 0 {name=l37 sig_type=std_logic lab=nc}
C {lab_pin.sym} 500 150 0 0 {name=l38 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 120 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 120 0 0 {name=R4
L=2.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 640 90 0 0 {name=l40 sig_type=std_logic lab=rn}
C {lab_pin.sym} 640 150 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=MM2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 120 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MC0
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 240 0 0 {name=l48 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 210 0 0 {name=l49 sig_type=std_logic lab=xs}
C {lab_pin.sym} 20 240 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 240 0 0 {name=MS0
L=0.5
W=15.96
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 0 {name=l51 sig_type=std_logic lab=xs}
C {lab_pin.sym} 140 240 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 210 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 240 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 240 0 0 {name=MP2
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 0 {name=l55 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 300 240 0 0 {name=l56 sig_type=std_logic lab=pm}
C {lab_pin.sym} 340 210 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 240 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 240 0 0 {name=MC3
L=0.5
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 210 0 0 {name=l59 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 460 240 0 0 {name=l60 sig_type=std_logic lab=nc}
C {lab_pin.sym} 500 270 0 0 {name=l61 sig_type=std_logic lab=xt}
C {lab_pin.sym} 500 240 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MT0
L=1
W=5.44
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 210 0 0 {name=l63 sig_type=std_logic lab=xt}
C {lab_pin.sym} 620 240 0 0 {name=l64 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 660 270 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=MP7
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l67 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 780 240 0 0 {name=l68 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 210 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 240 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MC2
L=0.5
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 0 {name=l71 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -20 360 0 0 {name=l72 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 390 0 0 {name=l73 sig_type=std_logic lab=xc}
C {lab_pin.sym} 20 360 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 360 0 0 {name=MK1
L=0.5
W=2.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 330 0 0 {name=l75 sig_type=std_logic lab=xc}
C {lab_pin.sym} 140 360 0 0 {name=l76 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 390 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 360 0 0 {name=MP4
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 390 0 0 {name=l79 sig_type=std_logic lab=VSUM}
C {lab_pin.sym} 300 360 0 0 {name=l80 sig_type=std_logic lab=pm}
C {lab_pin.sym} 340 330 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 360 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 360 0 0 {name=MI0
L=0.15
W=1.695
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 330 0 0 {name=l83 sig_type=std_logic lab=VSUM}
C {lab_pin.sym} 460 360 0 0 {name=l84 sig_type=std_logic lab=VSUM}
C {lab_pin.sym} 500 390 0 0 {name=l85 sig_type=std_logic lab=rs}
C {lab_pin.sym} 500 360 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 360 0 0 {name=R0
L=2.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 640 330 0 0 {name=l87 sig_type=std_logic lab=rs}
C {lab_pin.sym} 640 390 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 360 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 360 0 0 {name=MP5
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 390 0 0 {name=l90 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 780 360 0 0 {name=l91 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 330 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 360 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=R1
L=2.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 450 0 0 {name=l94 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 0 510 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 480 0 0 {name=MM3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 0 {name=l97 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 140 480 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 510 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 480 0 0 {name=R2
L=2.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 320 450 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 510 0 0 {name=l102 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 300 480 0 0 {name=l103 sig_type=std_logic lab=VSS}
