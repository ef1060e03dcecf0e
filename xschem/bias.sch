v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the only load on IBIAS (2 uA from the bench, R11). It hands out VCAS, the wide-swing cascode bias of
starve_mirror, and NREF, an nfet reference line for offset_dac whose current rises with temperature
(+4,400 to +4,700 ppm/C at tt): a constant-gm loop (MG1, MG2, RG, MPA, MPB) in strong inversion gives
I_G in 1/(mu*R^2), about +3,000 ppm/C; NREF = 2*I_G less a flat share I_B of IBIAS (MNB1, MNB2),
which raises the relative slope by 2*I_G/NREF. The offset DAC scales I_P and I_U with NREF, so the
pedestal grows with temperature as the sensing current and K_R do, and the trimmed mid-scale count
holds (docs/notes/drift.md). Supply: 2 (IBIAS) + 1 (PB) + 1 (VCAS) + 0.2 (start-up) + 2*0.67 (loop)
+ 1.33 (MP2) = 6.9 uA at tt.} 0 -520 0 0 0.3 0.3 {}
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
T {MP3 W/L=2/20 lvt: copy of MP1,
1 uA into the VCAS diode} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -100 0 0 {name=MP3 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l4 lab=VDD}
T {MN3 W/L=0.42/12: narrow, long diode;
VCAS = V_GS(casc) + V_DS(bottom),
holds the starving mirror's bottom
devices saturated from 1 to 20 uA} 500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MN3 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 100 0 1 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 420 -40 0 0 {name=l0 lab=PB}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 20 0 1 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 1560 0 0 0 {name=p4 lab=NREF}
C {devices/iopin.sym} 640 0 0 0 {name=p5 lab=VCAS}
N 0 -200 1660 -200 {}
N 0 200 1660 200 {}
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
N 500 -40 740 -40 {}
N 740 -40 740 -100 {}
N 740 -100 760 -100 {}
N 560 -200 560 -130 {}
N 560 -70 560 0 {}
N 560 0 560 30 {}
N 560 30 560 70 {}
N 560 0 640 0 {}
N 520 100 520 30 {}
N 520 30 560 30 {}
N 560 130 560 200 {}
T {start-up: MSP (0.42/20 lvt, about
0.2 uA from PB) lifts X while the loop
is off; MS (0.42/1) then pulls NA down.
Once the loop runs, MSN (2/20, at N1)
sinks several times MSP's current and
holds X near VSS, so MS is off} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -100 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MSN W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 100 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MS W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l8 lab=VSS}
N 800 -200 800 -130 {}
N 800 -70 800 0 {}
N 800 0 800 70 {}
N 800 130 800 200 {}
N 800 0 880 0 {}
N 880 0 880 100 {}
N 920 130 920 200 {}
N 920 70 920 -20 {}
C {devices/lab_wire.sym} 840 0 0 0 {name=lx lab=X}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l9 lab=NA}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 lab=N1}
T {constant-gm loop: MG1 W/L=1/20 diode, MG2 4/20 (K = 4) with RG at its
source; MPA, MPB lvt 2/20 copy I_G 1:1. I_G = 2*(1 - 1/sqrt(K))^2 /
(mu*C_ox*(W/L)_1*RG^2), about 0.67 uA at tt; strong inversion gives
the 1/mu rise (long L for 1/f noise, as the chain)} 1000 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -100 0 0 {name=MPB W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -100 0 0 {name=MPA W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MG1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=MG2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l14 lab=VSS}
T {RG res_high_po 0.35 x 250:
about 280 kohm; sets I_G} 1290 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 100 0 0 {name=RG W=0.35 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l15 lab=VSS}
N 1060 -200 1060 -130 {}
N 1260 -200 1260 -130 {}
N 1460 -200 1460 -130 {}
N 1020 -100 1020 -40 {}
N 1020 -40 1220 -40 {}
N 1220 -100 1220 -40 {}
N 1220 -40 1260 -40 {}
N 1260 -40 1420 -40 {}
N 1420 -100 1420 -40 {}
N 1260 -70 1260 -40 {}
N 1260 -40 1260 10 {}
N 1060 -70 1060 -10 {}
N 1060 -10 1060 10 {}
N 1020 40 1020 -10 {}
N 1020 -10 1060 -10 {}
N 1060 -10 1220 -10 {}
N 1220 -10 1220 40 {}
N 1060 70 1060 200 {}
N 1260 130 1260 200 {}
C {devices/lab_wire.sym} 1120 -40 0 0 {name=lna lab=NA}
C {devices/lab_wire.sym} 1140 -10 0 0 {name=ln1 lab=N1}
C {devices/lab_wire.sym} 1260 70 0 0 {name=lsr lab=SR}
T {MP2 W/L=4/20 lvt: 2*I_G
into the NREF node} 1400 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -100 0 0 {name=MP2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l16 lab=VDD}
T {MN2 W/L=1/20: NREF diode, about 0.86 uA
at tt; offset_dac's MN_R (1/20) copies it 1:1} 1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l17 lab=VSS}
N 1460 -70 1460 0 {}
N 1460 0 1460 30 {}
N 1460 30 1460 70 {}
N 1460 0 1560 0 {}
N 1420 100 1420 30 {}
N 1420 30 1460 30 {}
N 1460 130 1460 200 {}
T {MNB1, MNB2 W/L=1/20 in series: a
flat copy of IBIAS, I_B about 0.47 uA,
taken from the NREF node; width 1 as
MN1 (a 0.42 um copy ran 3x high at ss)} 1600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 40 0 0 {name=MNB1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 40 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 130 0 0 {name=MNB2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 40 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l21 lab=IBIAS}
N 1560 0 1660 0 {}
N 1660 0 1660 10 {}
N 1660 70 1660 100 {}
N 1660 160 1660 200 {}
