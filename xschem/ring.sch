v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three current-starved inverters; stage k's nfet source is port Sk, where the starving mirror's
k-th output sinks I_R. Only the falls are starved (slope I_R/C); the rises are unstarved pull-ups, so
f = I_R/(3*Q(I_R)), Q = C*dV_eff + T0*I_R. Figures: the ring bench; sizes and the runs behind them:
ring: design notes.} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 160 -180 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 180 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 160 130 0 1 {name=p3 lab=S1}
C {devices/iopin.sym} 460 130 0 1 {name=p4 lab=S2}
C {devices/iopin.sym} 760 130 0 1 {name=p5 lab=S3}
C {devices/iopin.sym} 1070 0 0 0 {name=p6 lab=A}
T {MP1..MP3 W/L=24/0.35 hvt nf=2: wide, so it beats I_R within a few n*U_T of its trip (bow 1.4-1.7 %,
2.6 % at 4 um); hvt, L=0.35 keep dV_eff large over corners} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -60 0 0 {name=MP1
W=24
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l1 lab=VDD}
T {MN1..MN3 W/L=1/0.15: a switch to Sk (the mirror sets I_R); passes 20 uA with V_DS well under 0.3 V;
minimum size loads the previous node least} 180 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 60 0 1 {name=l2 lab=VSS}
T {CN1..CN3 MIM 4.7x6.57 um (65 fF): with the drawn core's wiring (about 15 fF a node) and the next
stage's gates (~70 fF) the trim's gain codes sit at 53 (ss) and 11 (ff) at 27 C, 1.8 V, 7 and 8 codes
inside the row's 3 to 60 (R21)} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 370 60 0 0 {name=CN1 model=cap_mim_m3_1 W=4.7 L=6.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -60 0 0 {name=MP2
W=24
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 670 60 0 0 {name=CN2 model=cap_mim_m3_1 W=4.7 L=6.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -60 0 0 {name=MP3
W=24
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MN3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 60 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 60 0 0 {name=CN3 model=cap_mim_m3_1 W=4.7 L=6.57 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 440 0 0 0 {name=l7 lab=n1}
C {devices/lab_wire.sym} 740 0 0 0 {name=l8 lab=n2}
N 160 -180 820 -180 {}
N 160 180 970 180 {}
N 220 -180 220 -90 {}
N 180 -60 180 0 {}
N 180 0 180 60 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 370 0 {}
N 370 0 370 30 {}
N 370 90 370 180 {}
N 220 90 220 130 {}
N 160 130 220 130 {}
N 370 0 480 0 {}
N 520 -180 520 -90 {}
N 480 -60 480 0 {}
N 480 0 480 60 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 0 670 0 {}
N 670 0 670 30 {}
N 670 90 670 180 {}
N 520 90 520 130 {}
N 460 130 520 130 {}
N 670 0 780 0 {}
N 820 -180 820 -90 {}
N 780 -60 780 0 {}
N 780 0 780 60 {}
N 820 -30 820 0 {}
N 820 0 820 30 {}
N 820 0 970 0 {}
N 970 0 970 30 {}
N 970 90 970 180 {}
N 820 90 820 130 {}
N 760 130 820 130 {}
N 970 0 1030 0 {}
N 1030 0 1070 0 {}
N 1030 0 1030 -240 {}
N 60 -240 1030 -240 {}
N 60 -240 60 0 {}
N 60 0 180 0 {}
