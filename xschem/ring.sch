v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three current-starved inverters; stage k's nfet source is port Sk, where the starving mirror's k-th output sinks I_R.} -200 -420 0 0 0.3 0.3 {}
T {Only the falls are starved (slope I_R/C); the rises are unstarved pull-ups, so f = I_R/(3*Q(I_R)), Q = C*dV_eff + T0*I_R.} -200 -390 0 0 0.3 0.3 {}
T {Figures: benches/ring.sp; sizes and the runs behind them: docs/notes/ring.md.} -200 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=S1}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=S2}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=S3}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=MP1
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
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
T {MP1 W/L=24/0.35 hvt nf=2: wide, so it beats I_R within a few n*U_T of its trip (bow 1.4-1.7 %, 2.6 % at 4 um); hvt, L=0.35 keep dV_eff large over corners} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1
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
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=S1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {MN1 W/L=1/0.15: a switch to Sk (the mirror sets I_R); passes 20 uA with V_DS well under 0.3 V; minimum size loads the previous node least} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CN1 model=cap_mim_m3_1 W=5.4 L=6.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 lab=VSS}
T {CN1 MIM 5.4x6.57 um (75 fF): the drawn core adds about 15 fF of wiring a node; with the next stage's gates (~70 fF) the trim's gain codes sit at 54 (ss) and 10 (ff) at 27 C, 1.8 V, 6 and 7 codes from the range ends} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -60 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l14 lab=VDD}
T {MP2 W/L=24/0.35 hvt nf=2: wide, so it beats I_R within a few n*U_T of its trip (bow 1.4-1.7 %, 2.6 % at 4 um); hvt, L=0.35 keep dV_eff large over corners} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1380 60 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l16 lab=n2}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l17 lab=S2}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l18 lab=VSS}
T {MN2 W/L=1/0.15: a switch to Sk (the mirror sets I_R); passes 20 uA with V_DS well under 0.3 V; minimum size loads the previous node least} 1460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CN2 model=cap_mim_m3_1 W=5.4 L=6.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l20 lab=VSS}
T {CN2 MIM 5.4x6.57 um (75 fF): the drawn core adds about 15 fF of wiring a node; with the next stage's gates (~70 fF) the trim's gain codes sit at 54 (ss) and 10 (ff) at 27 C, 1.8 V, 6 and 7 codes from the range ends} 1960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -60 0 0 {name=MP3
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
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l23 lab=A}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l24 lab=VDD}
T {MP3 W/L=24/0.35 hvt nf=2: wide, so it beats I_R within a few n*U_T of its trip (bow 1.4-1.7 %, 2.6 % at 4 um); hvt, L=0.35 keep dV_eff large over corners} 2860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 2780 60 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l26 lab=A}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l27 lab=S3}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l28 lab=VSS}
T {MN3 W/L=1/0.15: a switch to Sk (the mirror sets I_R); passes 20 uA with V_DS well under 0.3 V; minimum size loads the previous node least} 2860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 0 0 0 {name=CN3 model=cap_mim_m3_1 W=5.4 L=6.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l29 lab=A}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l30 lab=VSS}
T {CN3 MIM 5.4x6.57 um (75 fF): the drawn core adds about 15 fF of wiring a node; with the next stage's gates (~70 fF) the trim's gain codes sit at 54 (ss) and 10 (ff) at 27 C, 1.8 V, 6 and 7 codes from the range ends} 3360 -20 0 0 0.2 0.2 {}
