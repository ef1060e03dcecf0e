v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the only load on IBIAS (2 uA from the bench, R11). It hands out NREF, an nfet reference line
carrying 1 uA, for offset_dac (the starving mirror makes its own cascode bias from I_R).
Supply: 2 uA (IBIAS) + 1 uA (PB) + 1 uA (NREF) = 4 uA.} 0 -400 0 0 0.3 0.3 {}
T {MN0 W/L=2/20: diode for IBIAS 2 uA;
L of 20 um (the models' longest)
for low 1/f noise: this chain's noise
reaches I_M through the offset DAC
(bias: design notes, section 1)} -20 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MN0 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=VSS}
T {MN1 W/L=1/20: half of MN0, 1 uA
into the pfet diode MP1;
long L for 1/f noise} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l2 lab=VSS}
T {MP1 W/L=2/20 lvt: pfet diode at 1 uA;
long L for 1/f noise, lvt keeps |V_GS|
well under VDD at ss_cold} 260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP1 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 lab=VDD}
T {MP2 W/L=2/20 lvt: copy of MP1,
1 uA into the NREF diode} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -100 0 0 {name=MP2 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l4 lab=VDD}
T {MN2 W/L=1/20: NREF diode at 1 uA;
offset_dac's MN_R (1/20) copies it 1:1} 500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 100 0 1 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 420 -40 0 0 {name=l8 lab=PB}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 20 0 1 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 640 0 0 0 {name=p4 lab=NREF}
N 0 -200 560 -200 {}
N 0 200 560 200 {}
N 0 20 80 20 {}
N 80 20 80 70 {}
N 80 20 160 20 {}
N 160 20 160 100 {}
N 120 100 160 100 {}
N 160 100 280 100 {}
N 80 130 80 200 {}
N 320 130 320 200 {}
N 320 -200 320 -130 {}
N 320 -70 320 -40 {}
N 320 -40 320 70 {}
N 280 -100 280 -40 {}
N 280 -40 320 -40 {}
N 320 -40 500 -40 {}
N 500 -40 500 -100 {}
N 500 -100 520 -100 {}
N 560 -200 560 -130 {}
N 560 -70 560 0 {}
N 560 0 560 30 {}
N 560 30 560 70 {}
N 560 0 640 0 {}
N 520 100 520 30 {}
N 520 30 560 30 {}
N 560 130 560 200 {}
