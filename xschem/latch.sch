v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -60 -40 0 0 0.4 0.4 {}
T {StrongARM core: input pair M4/M5, tail M3, cross-coupled M6-M9, reset M10-M13} 120 -40 0 0 0.4 0.4 {}
T {output inverters} 960 -40 0 0 0.4 0.4 {}
T {NOR SR latch: Q = NOR(r, QB), QB = NOR(s, Q)} 1400 -40 0 0 0.4 0.4 {}
N 20 370 20 350 {lab=clkb}
N 20 430 20 450 {lab=VSS}
N -20 400 -40 400 {lab=CLK}
N 20 400 40 400 {lab=VSS}
N 20 170 20 150 {lab=VDD}
N 20 230 20 250 {lab=clkb}
N -20 200 -40 200 {lab=CLK}
N 20 200 40 200 {lab=VDD}
N 420 670 420 650 {lab=tail}
N 420 730 420 750 {lab=VSS}
N 380 700 360 700 {lab=clkb}
N 420 700 440 700 {lab=VSS}
N 320 520 320 500 {lab=xp}
N 320 580 320 600 {lab=tail}
N 280 550 260 550 {lab=INP}
N 320 550 340 550 {lab=VSS}
N 620 520 620 500 {lab=xm}
N 620 580 620 600 {lab=tail}
N 580 550 560 550 {lab=INM}
N 620 550 640 550 {lab=VSS}
N 320 370 320 350 {lab=om}
N 320 430 320 450 {lab=xp}
N 280 400 260 400 {lab=op}
N 320 400 340 400 {lab=VSS}
N 620 370 620 350 {lab=op}
N 620 430 620 450 {lab=xm}
N 580 400 560 400 {lab=om}
N 620 400 640 400 {lab=VSS}
N 320 170 320 150 {lab=VDD}
N 320 230 320 250 {lab=om}
N 280 200 260 200 {lab=op}
N 320 200 340 200 {lab=VDD}
N 620 170 620 150 {lab=VDD}
N 620 230 620 250 {lab=op}
N 580 200 560 200 {lab=om}
N 620 200 640 200 {lab=VDD}
N 170 170 170 150 {lab=VDD}
N 170 230 170 250 {lab=om}
N 130 200 110 200 {lab=clkb}
N 170 200 190 200 {lab=VDD}
N 770 170 770 150 {lab=VDD}
N 770 230 770 250 {lab=op}
N 730 200 710 200 {lab=clkb}
N 770 200 790 200 {lab=VDD}
N 170 20 170 0 {lab=VDD}
N 170 80 170 100 {lab=xp}
N 130 50 110 50 {lab=clkb}
N 170 50 190 50 {lab=VDD}
N 770 20 770 0 {lab=VDD}
N 770 80 770 100 {lab=xm}
N 730 50 710 50 {lab=clkb}
N 770 50 790 50 {lab=VDD}
N 1020 370 1020 350 {lab=s}
N 1020 430 1020 450 {lab=VSS}
N 980 400 960 400 {lab=om}
N 1020 400 1040 400 {lab=VSS}
N 1020 170 1020 150 {lab=VDD}
N 1020 230 1020 250 {lab=s}
N 980 200 960 200 {lab=om}
N 1020 200 1040 200 {lab=VDD}
N 1220 370 1220 350 {lab=r}
N 1220 430 1220 450 {lab=VSS}
N 1180 400 1160 400 {lab=op}
N 1220 400 1240 400 {lab=VSS}
N 1220 170 1220 150 {lab=VDD}
N 1220 230 1220 250 {lab=r}
N 1180 200 1160 200 {lab=op}
N 1220 200 1240 200 {lab=VDD}
N 1470 520 1470 500 {lab=Q}
N 1470 580 1470 600 {lab=VSS}
N 1430 550 1410 550 {lab=r}
N 1470 550 1490 550 {lab=VSS}
N 1620 520 1620 500 {lab=Q}
N 1620 580 1620 600 {lab=VSS}
N 1580 550 1560 550 {lab=QB}
N 1620 550 1640 550 {lab=VSS}
N 1470 120 1470 100 {lab=VDD}
N 1470 180 1470 200 {lab=qm}
N 1430 150 1410 150 {lab=r}
N 1470 150 1490 150 {lab=VDD}
N 1470 320 1470 300 {lab=qm}
N 1470 380 1470 400 {lab=Q}
N 1430 350 1410 350 {lab=QB}
N 1470 350 1490 350 {lab=VDD}
N 1870 520 1870 500 {lab=QB}
N 1870 580 1870 600 {lab=VSS}
N 1830 550 1810 550 {lab=s}
N 1870 550 1890 550 {lab=VSS}
N 2020 520 2020 500 {lab=QB}
N 2020 580 2020 600 {lab=VSS}
N 1980 550 1960 550 {lab=Q}
N 2020 550 2040 550 {lab=VSS}
N 1870 120 1870 100 {lab=VDD}
N 1870 180 1870 200 {lab=qbm}
N 1830 150 1810 150 {lab=s}
N 1870 150 1890 150 {lab=VDD}
N 1870 320 1870 300 {lab=qbm}
N 1870 380 1870 400 {lab=QB}
N 1830 350 1810 350 {lab=Q}
N 1870 350 1890 350 {lab=VDD}
N -300 -200 -240 -200 {lab=INP}
N -300 -160 -240 -160 {lab=INM}
N -300 -120 -240 -120 {lab=CLK}
N -300 -80 -360 -80 {lab=Q}
N -300 -40 -360 -40 {lab=QB}
N -300 0 -240 0 {lab=VDD}
N -300 40 -240 40 {lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=INM}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -80 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -40 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M3
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 550 0 0 {name=M4
L=0.5
W=24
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 550 0 0 {name=M5
L=0.5
W=24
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M6
L=0.15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M7
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M8
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M9
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 200 0 0 {name=M10
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 200 0 0 {name=M11
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 50 0 0 {name=M12
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 50 0 0 {name=M13
L=0.35
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=M14
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M15
L=0.35
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M16
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M17
L=0.35
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 550 0 0 {name=M18
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 550 0 0 {name=M19
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 150 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 350 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 550 0 0 {name=M22
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 550 0 0 {name=M23
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 150 0 0 {name=M24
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 350 0 0 {name=M25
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
C {lab_pin.sym} 20 350 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 450 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 400 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 750 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 700 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 700 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 600 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 550 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 550 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l17 sig_type=std_logic lab=xm}
C {lab_pin.sym} 620 600 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 550 0 0 {name=l19 sig_type=std_logic lab=INM}
C {lab_pin.sym} 640 550 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 350 0 1 {name=l21 sig_type=std_logic lab=om}
C {lab_pin.sym} 320 450 0 1 {name=l22 sig_type=std_logic lab=xp}
C {lab_pin.sym} 260 400 0 0 {name=l23 sig_type=std_logic lab=op}
C {lab_pin.sym} 340 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 450 0 1 {name=l26 sig_type=std_logic lab=xm}
C {lab_pin.sym} 560 400 0 0 {name=l27 sig_type=std_logic lab=om}
C {lab_pin.sym} 640 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 250 0 1 {name=l30 sig_type=std_logic lab=om}
C {lab_pin.sym} 260 200 0 0 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} 340 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 150 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l34 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 200 0 0 {name=l35 sig_type=std_logic lab=om}
C {lab_pin.sym} 640 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 150 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 250 0 1 {name=l38 sig_type=std_logic lab=om}
C {lab_pin.sym} 110 200 0 0 {name=l39 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 190 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 150 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 250 0 1 {name=l42 sig_type=std_logic lab=op}
C {lab_pin.sym} 710 200 0 0 {name=l43 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 790 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 0 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 100 0 1 {name=l46 sig_type=std_logic lab=xp}
C {lab_pin.sym} 110 50 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 190 50 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 0 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 100 0 1 {name=l50 sig_type=std_logic lab=xm}
C {lab_pin.sym} 710 50 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 790 50 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l53 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 450 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 400 0 0 {name=l55 sig_type=std_logic lab=om}
C {lab_pin.sym} 1040 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l58 sig_type=std_logic lab=s}
C {lab_pin.sym} 960 200 0 0 {name=l59 sig_type=std_logic lab=om}
C {lab_pin.sym} 1040 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 350 0 1 {name=l61 sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 450 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 400 0 0 {name=l63 sig_type=std_logic lab=op}
C {lab_pin.sym} 1240 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 250 0 1 {name=l66 sig_type=std_logic lab=r}
C {lab_pin.sym} 1160 200 0 0 {name=l67 sig_type=std_logic lab=op}
C {lab_pin.sym} 1240 200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 500 0 1 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1470 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 550 0 0 {name=l71 sig_type=std_logic lab=r}
C {lab_pin.sym} 1490 550 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 550 0 0 {name=l75 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1640 550 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 100 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 200 0 1 {name=l78 sig_type=std_logic lab=qm}
C {lab_pin.sym} 1410 150 0 0 {name=l79 sig_type=std_logic lab=r}
C {lab_pin.sym} 1490 150 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 300 0 1 {name=l81 sig_type=std_logic lab=qm}
C {lab_pin.sym} 1470 400 0 1 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1410 350 0 0 {name=l83 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1490 350 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 500 0 1 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1870 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1810 550 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 1890 550 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 500 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2020 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 550 0 0 {name=l91 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2040 550 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 100 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 200 0 1 {name=l94 sig_type=std_logic lab=qbm}
C {lab_pin.sym} 1810 150 0 0 {name=l95 sig_type=std_logic lab=s}
C {lab_pin.sym} 1890 150 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 300 0 1 {name=l97 sig_type=std_logic lab=qbm}
C {lab_pin.sym} 1870 400 0 1 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1810 350 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1890 350 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {title.sym} -200 900 0 0 {name=l0 author="mdac4"}
