v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_inverters: self-biased inverter X -> Y (R_F and C_0 in buffer_coupling),
restoring inverters Y -> z -> OUT.} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 60 0 0 1 {name=p3 lab=X}
C {devices/iopin.sym} 360 -40 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 920 0 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=MP1
W=1
L=2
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l1 lab=VDD}
T {MP1 W/L=1/2 lvt: lifts V_M to 0.83-0.97 V
(0.65 V with pfet_01v8), so a parked y sits
>= 0.3 V under inverter 2's trip; L=2 limits
the crowbar} 160 -320 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 80 0 1 {name=l2 lab=VSS}
T {MN1 W/L=0.42/2: long and narrow: parked at its
trip inverter 1 draws 1.3-4.7 uA over the
corners, yet swings y rail to rail at 60 MHz,
ss_cold} 160 230 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 520 -80 0 1 {name=l3 lab=VDD}
T {MP2 W/L=1/0.35 lvt: strong pull-up against
the weak MN2 puts inverter 2's trip at
1.16-1.54 V, >= 0.3 V above V_M: parked y
holds z high, OUT low} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN2
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 80 0 1 {name=l4 lab=VSS}
T {MN2 W/L=0.42/8: weak pull-down, about 0.3-1 uA
at a parked y; at full swing it still pulls z
down (OUT's counted rise) in under 1 ns} 460 230 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 820 -80 0 1 {name=l5 lab=VDD}
T {MP3 W/L=1/0.15: output inverter, rail to
rail into the counter's input (a few fF) in
well under 1 ns} 760 -320 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 820 80 0 1 {name=l6 lab=VSS}
T {MN3 W/L=0.42/0.15: minimum size; z is a
full-swing node, so no crowbar when parked} 760 230 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 650 0 0 0 {name=l7 lab=z}
N 60 -200 820 -200 {}
N 60 200 820 200 {}
N 60 0 180 0 {}
N 180 -80 180 0 {}
N 180 0 180 80 {}
N 220 -200 220 -110 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 110 220 200 {}
N 220 0 340 0 {}
N 340 0 480 0 {}
N 340 0 340 -40 {}
N 340 -40 360 -40 {}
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
