v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair MIP/MIM on the tail MT, folding sources MSP/MSM, boosted cascodes MCP/MCM and MNP/MNM, sinks MKP/MKM under common-mode feedback} 0 -120 0 0 0.4 0.4 {}
T {gain boosters: MBP1, MBP2 on the PMOS cascodes, MBN1, MBN2 on the NMOS cascodes} 0 380 0 0 0.4 0.4 {}
T {clamps on the folding nodes and the NMOS cascode gates} 0 1000 0 0 0.4 0.4 {}
T {clock complements, output short in track, switched-capacitor common-mode feedback} 0 1200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=INM}
C {opin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p4 lab=OUTM}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 0 0 0 {name=p6 lab=PH1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=PH2}
C {ipin.sym} -400 80 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -400 120 0 0 {name=p9 lab=VBT}
C {ipin.sym} -400 160 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 200 0 0 {name=p11 lab=VRN}
C {ipin.sym} -400 240 0 0 {name=p12 lab=VRP}
C {ipin.sym} -400 280 0 0 {name=p13 lab=VBB}
C {iopin.sym} -400 320 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p15 lab=VSS}
C {iopin.sym} -400 400 0 0 {name=p16 lab=CMFB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT
L=1
W=621.25
nf=125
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MIP
L=0.15
W=96.80
nf=20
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
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=foldm}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MIM
L=0.15
W=96.80
nf=20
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
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=INM}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MSP
L=0.5
W=1277.44
nf=256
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
C {lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MSM
L=0.5
W=1277.44
nf=256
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
C {lab_pin.sym} 660 30 0 0 {name=l17 sig_type=std_logic lab=foldm}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MCP
L=0.5
W=558.88
nf=112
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
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MCM
L=0.5
W=558.88
nf=112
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
C {lab_pin.sym} 20 150 0 0 {name=l25 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} -20 120 0 0 {name=l26 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 20 90 0 0 {name=l27 sig_type=std_logic lab=foldm}
C {lab_pin.sym} 20 120 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 120 0 0 {name=MNP
L=0.5
W=134.73
nf=27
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
C {lab_pin.sym} 180 90 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 140 120 0 0 {name=l30 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 180 150 0 0 {name=l31 sig_type=std_logic lab=snp}
C {lab_pin.sym} 180 120 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 120 0 0 {name=MNM
L=0.5
W=134.73
nf=27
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
C {lab_pin.sym} 340 90 0 0 {name=l33 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 300 120 0 0 {name=l34 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 340 150 0 0 {name=l35 sig_type=std_logic lab=snm}
C {lab_pin.sym} 340 120 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 120 0 0 {name=MKP
L=0.5
W=43.11
nf=9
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
C {lab_pin.sym} 500 90 0 0 {name=l37 sig_type=std_logic lab=snp}
C {lab_pin.sym} 460 120 0 0 {name=l38 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 500 150 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 120 0 0 {name=MKM
L=0.5
W=43.11
nf=9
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
C {lab_pin.sym} 660 90 0 0 {name=l41 sig_type=std_logic lab=snm}
C {lab_pin.sym} 620 120 0 0 {name=l42 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 660 150 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MBP1T
L=1
W=32
nf=8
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
C {lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=bp1t}
C {lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 20 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 500 0 0 {name=MBP1A
L=1
W=6.0
nf=4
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
C {lab_pin.sym} 180 470 0 0 {name=l49 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 140 500 0 0 {name=l50 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 180 530 0 0 {name=l51 sig_type=std_logic lab=bp1t}
C {lab_pin.sym} 180 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 500 0 0 {name=MBP1B
L=1
W=6.0
nf=4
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
C {lab_pin.sym} 340 470 0 0 {name=l53 sig_type=std_logic lab=bp1d}
C {lab_pin.sym} 300 500 0 0 {name=l54 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 340 530 0 0 {name=l55 sig_type=std_logic lab=bp1t}
C {lab_pin.sym} 340 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 500 0 0 {name=MBP1LA
L=1
W=16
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
C {lab_pin.sym} 500 530 0 0 {name=l57 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 460 500 0 0 {name=l58 sig_type=std_logic lab=bp1d}
C {lab_pin.sym} 500 470 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 500 0 0 {name=MBP1LB
L=1
W=16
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
C {lab_pin.sym} 660 530 0 0 {name=l61 sig_type=std_logic lab=bp1d}
C {lab_pin.sym} 620 500 0 0 {name=l62 sig_type=std_logic lab=bp1d}
C {lab_pin.sym} 660 470 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MBP1Q
L=0.5
W=1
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
C {lab_pin.sym} 820 470 0 0 {name=l65 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 780 500 0 0 {name=l66 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 820 530 0 0 {name=l67 sig_type=std_logic lab=bp1t}
C {lab_pin.sym} 820 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 620 0 0 {name=CBP1 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X
}
C {lab_pin.sym} 0 590 0 0 {name=l69 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 0 650 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 620 0 0 {name=MBP2T
L=1
W=32
nf=8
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
C {lab_pin.sym} 180 590 0 0 {name=l71 sig_type=std_logic lab=bp2t}
C {lab_pin.sym} 140 620 0 0 {name=l72 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 180 650 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 620 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 620 0 0 {name=MBP2A
L=1
W=6.0
nf=4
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
C {lab_pin.sym} 340 590 0 0 {name=l75 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 300 620 0 0 {name=l76 sig_type=std_logic lab=foldm}
C {lab_pin.sym} 340 650 0 0 {name=l77 sig_type=std_logic lab=bp2t}
C {lab_pin.sym} 340 620 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 620 0 0 {name=MBP2B
L=1
W=6.0
nf=4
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
C {lab_pin.sym} 500 590 0 0 {name=l79 sig_type=std_logic lab=bp2d}
C {lab_pin.sym} 460 620 0 0 {name=l80 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 500 650 0 0 {name=l81 sig_type=std_logic lab=bp2t}
C {lab_pin.sym} 500 620 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 620 0 0 {name=MBP2LA
L=1
W=16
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
C {lab_pin.sym} 660 650 0 0 {name=l83 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 620 620 0 0 {name=l84 sig_type=std_logic lab=bp2d}
C {lab_pin.sym} 660 590 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 620 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 620 0 0 {name=MBP2LB
L=1
W=16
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
C {lab_pin.sym} 820 650 0 0 {name=l87 sig_type=std_logic lab=bp2d}
C {lab_pin.sym} 780 620 0 0 {name=l88 sig_type=std_logic lab=bp2d}
C {lab_pin.sym} 820 590 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 620 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 740 0 0 {name=MBP2Q
L=0.5
W=1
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
C {lab_pin.sym} 20 710 0 0 {name=l91 sig_type=std_logic lab=gcm}
C {lab_pin.sym} -20 740 0 0 {name=l92 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 20 770 0 0 {name=l93 sig_type=std_logic lab=bp2t}
C {lab_pin.sym} 20 740 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 740 0 0 {name=CBP2 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X
}
C {lab_pin.sym} 160 710 0 0 {name=l95 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 160 770 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 740 0 0 {name=MBN1T
L=1
W=8
nf=2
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
C {lab_pin.sym} 340 710 0 0 {name=l97 sig_type=std_logic lab=bn1t}
C {lab_pin.sym} 300 740 0 0 {name=l98 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 340 770 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 740 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 740 0 0 {name=MBN1A
L=0.9
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 500 710 0 0 {name=l101 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 460 740 0 0 {name=l102 sig_type=std_logic lab=snp}
C {lab_pin.sym} 500 770 0 0 {name=l103 sig_type=std_logic lab=bn1t}
C {lab_pin.sym} 500 740 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 740 0 0 {name=MBN1B
L=0.9
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 660 710 0 0 {name=l105 sig_type=std_logic lab=bn1d}
C {lab_pin.sym} 620 740 0 0 {name=l106 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 660 770 0 0 {name=l107 sig_type=std_logic lab=bn1t}
C {lab_pin.sym} 660 740 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 740 0 0 {name=MBN1LA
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
C {lab_pin.sym} 820 770 0 0 {name=l109 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 780 740 0 0 {name=l110 sig_type=std_logic lab=bn1d}
C {lab_pin.sym} 820 710 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 740 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 860 0 0 {name=MBN1LB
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
C {lab_pin.sym} 20 890 0 0 {name=l113 sig_type=std_logic lab=bn1d}
C {lab_pin.sym} -20 860 0 0 {name=l114 sig_type=std_logic lab=bn1d}
C {lab_pin.sym} 20 830 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 860 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 860 0 0 {name=MBN2T
L=1
W=8
nf=2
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
C {lab_pin.sym} 180 830 0 0 {name=l117 sig_type=std_logic lab=bn2t}
C {lab_pin.sym} 140 860 0 0 {name=l118 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 180 890 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 860 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 320 860 0 0 {name=MBN2A
L=0.9
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 340 830 0 0 {name=l121 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 300 860 0 0 {name=l122 sig_type=std_logic lab=snm}
C {lab_pin.sym} 340 890 0 0 {name=l123 sig_type=std_logic lab=bn2t}
C {lab_pin.sym} 340 860 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 860 0 0 {name=MBN2B
L=0.9
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 500 830 0 0 {name=l125 sig_type=std_logic lab=bn2d}
C {lab_pin.sym} 460 860 0 0 {name=l126 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 500 890 0 0 {name=l127 sig_type=std_logic lab=bn2t}
C {lab_pin.sym} 500 860 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 860 0 0 {name=MBN2LA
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
C {lab_pin.sym} 660 890 0 0 {name=l129 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 620 860 0 0 {name=l130 sig_type=std_logic lab=bn2d}
C {lab_pin.sym} 660 830 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 860 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 860 0 0 {name=MBN2LB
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
C {lab_pin.sym} 820 890 0 0 {name=l133 sig_type=std_logic lab=bn2d}
C {lab_pin.sym} 780 860 0 0 {name=l134 sig_type=std_logic lab=bn2d}
C {lab_pin.sym} 820 830 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 860 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MQP
L=0.5
W=1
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
C {lab_pin.sym} 20 1070 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=l139 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 1100 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1100 0 0 {name=MQM
L=0.5
W=1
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
C {lab_pin.sym} 180 1070 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1100 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1130 0 0 {name=l143 sig_type=std_logic lab=foldm}
C {lab_pin.sym} 180 1100 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1100 0 0 {name=MQNP
L=0.5
W=1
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
C {lab_pin.sym} 340 1070 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1100 0 0 {name=l146 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 340 1130 0 0 {name=l147 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 340 1100 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1100 0 0 {name=MQNM
L=0.5
W=1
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
C {lab_pin.sym} 500 1070 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1100 0 0 {name=l150 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 500 1130 0 0 {name=l151 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 500 1100 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MI1P
L=0.35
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
C {lab_pin.sym} 20 1330 0 0 {name=l153 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -20 1300 0 0 {name=l154 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 1270 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1300 0 0 {name=MI1N
L=0.15
W=1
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
C {lab_pin.sym} 180 1270 0 0 {name=l157 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 140 1300 0 0 {name=l158 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 180 1330 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1300 0 0 {name=MI2P
L=0.35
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
C {lab_pin.sym} 340 1330 0 0 {name=l161 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 300 1300 0 0 {name=l162 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 340 1270 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1300 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1300 0 0 {name=MI2N
L=0.15
W=1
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
C {lab_pin.sym} 500 1270 0 0 {name=l165 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 460 1300 0 0 {name=l166 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 500 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1300 0 0 {name=MSON
L=0.15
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
C {lab_pin.sym} 660 1270 0 0 {name=l169 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 1300 0 0 {name=l170 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 1330 0 0 {name=l171 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 660 1300 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MSOP
L=0.35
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
C {lab_pin.sym} 820 1330 0 0 {name=l173 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 1300 0 0 {name=l174 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 820 1270 0 0 {name=l175 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 820 1300 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1420 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X
}
C {lab_pin.sym} 0 1390 0 0 {name=l177 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1450 0 0 {name=l178 sig_type=std_logic lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1420 0 0 {name=CCM model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X
}
C {lab_pin.sym} 160 1390 0 0 {name=l179 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 160 1450 0 0 {name=l180 sig_type=std_logic lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1420 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X
}
C {lab_pin.sym} 320 1390 0 0 {name=l181 sig_type=std_logic lab=ap}
C {lab_pin.sym} 320 1450 0 0 {name=l182 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1420 0 0 {name=CSM model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X
}
C {lab_pin.sym} 480 1390 0 0 {name=l183 sig_type=std_logic lab=am}
C {lab_pin.sym} 480 1450 0 0 {name=l184 sig_type=std_logic lab=bm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1420 0 0 {name=MW1N
L=0.15
W=1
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
C {lab_pin.sym} 660 1390 0 0 {name=l185 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 1420 0 0 {name=l186 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 1450 0 0 {name=l187 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 1420 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1420 0 0 {name=MW1P
L=0.35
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
C {lab_pin.sym} 820 1450 0 0 {name=l189 sig_type=std_logic lab=ap}
C {lab_pin.sym} 780 1420 0 0 {name=l190 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 820 1390 0 0 {name=l191 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1420 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=MW2N
L=0.15
W=1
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
C {lab_pin.sym} 20 1510 0 0 {name=l193 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 1540 0 0 {name=l194 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 1570 0 0 {name=l195 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 1540 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1540 0 0 {name=MW2P
L=0.35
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
C {lab_pin.sym} 180 1570 0 0 {name=l197 sig_type=std_logic lab=bp}
C {lab_pin.sym} 140 1540 0 0 {name=l198 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 180 1510 0 0 {name=l199 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 1540 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1540 0 0 {name=MW3N
L=0.15
W=1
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
C {lab_pin.sym} 340 1510 0 0 {name=l201 sig_type=std_logic lab=am}
C {lab_pin.sym} 300 1540 0 0 {name=l202 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 340 1570 0 0 {name=l203 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 340 1540 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1540 0 0 {name=MW3P
L=0.35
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
C {lab_pin.sym} 500 1570 0 0 {name=l205 sig_type=std_logic lab=am}
C {lab_pin.sym} 460 1540 0 0 {name=l206 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 500 1510 0 0 {name=l207 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 1540 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1540 0 0 {name=MW4N
L=0.15
W=1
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
C {lab_pin.sym} 660 1510 0 0 {name=l209 sig_type=std_logic lab=bm}
C {lab_pin.sym} 620 1540 0 0 {name=l210 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 1570 0 0 {name=l211 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 660 1540 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1540 0 0 {name=MW4P
L=0.35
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
C {lab_pin.sym} 820 1570 0 0 {name=l213 sig_type=std_logic lab=bm}
C {lab_pin.sym} 780 1540 0 0 {name=l214 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 820 1510 0 0 {name=l215 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 820 1540 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1660 0 0 {name=MW5N
L=0.15
W=1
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
C {lab_pin.sym} 20 1630 0 0 {name=l217 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1660 0 0 {name=l218 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1690 0 0 {name=l219 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1660 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1660 0 0 {name=MW5P
L=0.35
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
C {lab_pin.sym} 180 1690 0 0 {name=l221 sig_type=std_logic lab=ap}
C {lab_pin.sym} 140 1660 0 0 {name=l222 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 180 1630 0 0 {name=l223 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 1660 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1660 0 0 {name=MW6N
L=0.15
W=1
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
C {lab_pin.sym} 340 1630 0 0 {name=l225 sig_type=std_logic lab=bp}
C {lab_pin.sym} 300 1660 0 0 {name=l226 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 340 1690 0 0 {name=l227 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 340 1660 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1660 0 0 {name=MW6P
L=0.35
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
C {lab_pin.sym} 500 1690 0 0 {name=l229 sig_type=std_logic lab=bp}
C {lab_pin.sym} 460 1660 0 0 {name=l230 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 500 1630 0 0 {name=l231 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 500 1660 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1660 0 0 {name=MW7N
L=0.15
W=1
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
C {lab_pin.sym} 660 1630 0 0 {name=l233 sig_type=std_logic lab=am}
C {lab_pin.sym} 620 1660 0 0 {name=l234 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 660 1690 0 0 {name=l235 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 660 1660 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1660 0 0 {name=MW7P
L=0.35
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
C {lab_pin.sym} 820 1690 0 0 {name=l237 sig_type=std_logic lab=am}
C {lab_pin.sym} 780 1660 0 0 {name=l238 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 820 1630 0 0 {name=l239 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 820 1660 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1780 0 0 {name=MW8N
L=0.15
W=1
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
C {lab_pin.sym} 20 1750 0 0 {name=l241 sig_type=std_logic lab=bm}
C {lab_pin.sym} -20 1780 0 0 {name=l242 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1810 0 0 {name=l243 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 20 1780 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1780 0 0 {name=MW8P
L=0.35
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
C {lab_pin.sym} 180 1810 0 0 {name=l245 sig_type=std_logic lab=bm}
C {lab_pin.sym} 140 1780 0 0 {name=l246 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 180 1750 0 0 {name=l247 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 180 1780 0 0 {name=l248 sig_type=std_logic lab=VDD}
