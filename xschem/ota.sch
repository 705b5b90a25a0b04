v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota  conventional symmetrical OTA, column CDS amplifier} -200 -560 0 0 0.5 0.5 {}
T {first cut sized by hand, doc/ota.md section 3} -200 -520 0 0 0.3 0.3 {}
T {one single-finger instance per finger, W is the finger width} -200 -490 0 0 0.3 0.3 {}
T {ad, as: W * 0.145 per side shared in the layout, W * 0.29 per unshared side, mean over the fingers} 700 -560 0 0 0.3 0.3 {}
T {pd, ps: W + 0.29 per shared side, 2 * (W + 0.29) per unshared side, doc/ota_diffusion.md} 700 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5[3:0]
L=0.7
W=2
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=lM5D sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 -330 0 1 {name=lM5S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=lM5B sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=lM5G sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M3[1:0]
L=0.7
W=2
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=lM3D sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -330 0 1 {name=lM3S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=lM3B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=lM3G sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4[1:0]
L=0.7
W=2
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -270 0 1 {name=lM4D sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -330 0 1 {name=lM4S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=lM4B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=lM4G sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6[3:0]
L=0.7
W=2
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -270 0 1 {name=lM6D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -330 0 1 {name=lM6S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=lM6B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=lM6G sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1[3:0]
L=1
W=5
nf=1
mult=1
ad="'W * 0.145 * (4 + 2) / 4'"
pd="'(W + 0.29) * (4 + 2) / 4'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=lM1D sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=lM1S sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=lM1B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=lM1G sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2[3:0]
L=1
W=5
nf=1
mult=1
ad="'W * 0.145 * (4 + 2) / 4'"
pd="'(W + 0.29) * (4 + 2) / 4'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lM2D sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 30 0 1 {name=lM2S sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=lM2B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=lM2G sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8[3:0]
L=1.5
W=2
nf=1
mult=1
ad="'W * 0.145 * (4 + 2) / 4'"
pd="'(W + 0.29) * (4 + 2) / 4'"
as="'W * 0.145 * (4 + 2) / 4'"
ps="'(W + 0.29) * (4 + 2) / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=lM8D sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 330 0 1 {name=lM8S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=lM8B sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=lM8G sig_type=std_logic lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7[3:0]
L=1.5
W=2
nf=1
mult=1
ad="'W * 0.145 * (4 + 2) / 4'"
pd="'(W + 0.29) * (4 + 2) / 4'"
as="'W * 0.145 * (4 + 2) / 4'"
ps="'(W + 0.29) * (4 + 2) / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=lM7D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 330 0 1 {name=lM7S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=lM7B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=lM7G sig_type=std_logic lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M10
L=1
W=4
nf=1
mult=1
ad="'W * 0.145 * (1 + 1) / 1'"
pd="'(W + 0.29) * (1 + 1) / 1'"
as="'W * 0.145 * (1 + 1) / 1'"
ps="'(W + 0.29) * (1 + 1) / 1'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=lM10D sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 330 0 1 {name=lM10S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=lM10B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=lM10G sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M9[1:0]
L=1
W=4
nf=1
mult=1
ad="'W * 0.145 * (2 + 2) / 2'"
pd="'(W + 0.29) * (2 + 2) / 2'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=lM9D sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 330 0 1 {name=lM9S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=lM9B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=lM9G sig_type=std_logic lab=IBIAS}
C {iopin.sym} -200 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -390 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -330 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=IBIAS}
