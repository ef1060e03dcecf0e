v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_inverters: self-biased inverter X -> Y (R_F and C_0 in buffer_coupling), restoring inverters Y -> z -> OUT.} -200 -430 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p3 lab=X}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 -260 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 290 0 0 {name=MP1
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
C {devices/lab_pin.sym} -20 290 0 0 {name=l35 lab=X}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 lab=VDD}
T {MP1 W/L=1/2 lvt: lifts V_M to 0.83-0.97 V (0.65 V with pfet_01v8), so a parked y sits >= 0.3 V under inverter 2's trip; L=2 limits the crowbar} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 410 0 0 {name=MN1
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
C {devices/lab_pin.sym} -20 410 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 20 380 0 1 {name=l40 lab=Y}
C {devices/lab_pin.sym} 20 440 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 410 0 1 {name=l42 lab=VSS}
T {MN1 W/L=0.42/2: long and narrow: parked at its trip inverter 1 draws 1.3-4.7 uA over the corners, yet swings y rail to rail at 60 MHz, ss_cold} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 290 0 0 {name=MP2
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
C {devices/lab_pin.sym} 980 290 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l45 lab=z}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l46 lab=VDD}
T {MP2 W/L=1/0.35 lvt: strong pull-up against the weak MN2 puts inverter 2's trip at 1.16-1.54 V, >= 0.3 V above V_M: parked y holds z high, OUT low} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 410 0 0 {name=MN2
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
C {devices/lab_pin.sym} 980 410 0 0 {name=l47 lab=Y}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l48 lab=z}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l50 lab=VSS}
T {MN2 W/L=0.42/8: weak pull-down, about 0.3-1 uA at a parked y; at full swing it still pulls z down (OUT's counted rise) in under 1 ns} 1060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 290 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1980 290 0 0 {name=l51 lab=z}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l54 lab=VDD}
T {MP3 W/L=1/0.15: output inverter, rail to rail into the counter's input (a few fF) in well under 1 ns} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 410 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1980 410 0 0 {name=l55 lab=z}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l56 lab=OUT}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l58 lab=VSS}
T {MN3 W/L=0.42/0.15: minimum size; z is a full-swing node, so no crowbar when parked} 2060 450 0 0 0.2 0.2 {}
