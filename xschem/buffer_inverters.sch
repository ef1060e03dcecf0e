v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_inverters: inverter 1 X -> y, its replica VMG -> VM (input tied to output in the level
above, so VM is the trip that R_F gives X), restoring inverters y -> z -> OUT.} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 60 0 0 1 {name=p3 lab=X}
C {devices/iopin.sym} 1220 0 0 0 {name=p4 lab=VM}
C {devices/iopin.sym} 1070 0 0 1 {name=p5 lab=VMG}
C {devices/iopin.sym} 920 0 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=MP1
W=0.55
L=1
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=lMP1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN1
W=0.42
L=2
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
C {devices/lab_pin.sym} 220 80 0 1 {name=lMN1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=MP2
W=1
L=0.35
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
C {devices/lab_pin.sym} 520 -80 0 1 {name=lMP2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN2
W=0.42
L=2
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
C {devices/lab_pin.sym} 520 80 0 1 {name=lMN2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -80 0 1 {name=lMP3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN3
W=0.42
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
C {devices/lab_pin.sym} 820 80 0 1 {name=lMN3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -80 0 0 {name=MPR
W=0.55
L=1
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
C {devices/lab_pin.sym} 1180 -80 0 1 {name=lMPR lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 80 0 0 {name=MNR
W=0.42
L=4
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
C {devices/lab_pin.sym} 1180 80 0 1 {name=lMNR lab=VSS}
T {MP1 W/L=0.55/1 lvt: lifts the trip V_M to
0.85-1.01 V (0.65 V with pfet_01v8); a quarter
of 1/2's gate area, so x's edges kick y past
VDD by 0.03 V, not 0.1 V} 160 -340 0 0 0.2 0.2 {}
T {MN1 W/L=0.42/2: x swings 0.45-0.55 V
below and 0.75-0.85 V above VM, so y still
swings rail to rail at 60 MHz, ss_cold} 160 230 0 0 0.2 0.2 {}
T {MP2 W/L=1/0.35 lvt: strong pull-up against
MN2 puts inverter 2's trip above V_M: a parked
y (low, or near V_M for a bad draw) holds z
high and OUT low} 460 -340 0 0 0.2 0.2 {}
T {MN2 W/L=0.42/2: not longer: at L=8 its
channel charge kicked z 0.32 V under VSS
on each fall of y} 460 230 0 0 0.2 0.2 {}
T {MP3 W/L=1/0.15: output inverter, rail to
rail into the route and the counter's
clock buffer (20 fF)} 760 -340 0 0 0.2 0.2 {}
T {MN3 W/L=0.42/0.15: minimum size; z is a
full-swing node, so no crowbar when parked} 760 230 0 0 0.2 0.2 {}
T {MPR W/L=0.55/1 lvt: replica of MP1, drawn
beside it; with input tied to output it sits
at its trip, VM, and biases x through R_F} 1120 -340 0 0 0.2 0.2 {}
T {MNR W/L=0.42/4: twice MN1's length, so VM
is 46-102 mV above inverter 1's trip (4.8
sigma of their mismatch at ss_cold): a parked
x holds y low; costs x's low side as much} 1120 230 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 340 0 0 0 {name=l7 lab=y}
C {devices/lab_wire.sym} 650 0 0 0 {name=l8 lab=z}
N 60 -200 820 -200 {}
N 60 200 820 200 {}
N 820 -200 1180 -200 {}
N 820 200 1180 200 {}
N 60 0 180 0 {}
N 180 -80 180 0 {}
N 180 0 180 80 {}
N 220 -200 220 -110 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 110 220 200 {}
N 220 0 480 0 {}
N 480 -80 480 0 {}
N 480 0 480 80 {}
N 520 -200 520 -110 {}
N 520 -50 520 0 {}
N 520 0 520 50 {}
N 520 110 520 200 {}
N 520 0 780 0 {}
N 780 -80 780 0 {}
N 780 0 780 80 {}
N 820 -200 820 -110 {}
N 820 -50 820 0 {}
N 820 0 820 50 {}
N 820 110 820 200 {}
N 820 0 920 0 {}
N 1070 0 1140 0 {}
N 1140 -80 1140 0 {}
N 1140 0 1140 80 {}
N 1180 -200 1180 -110 {}
N 1180 -50 1180 0 {}
N 1180 0 1180 50 {}
N 1180 110 1180 200 {}
N 1180 0 1220 0 {}
