v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the only load on IBIAS (2 uA from the bench, R11). It hands out NREF, an nfet reference line
carrying 1 uA, for offset_dac, and VCAS, the wide-swing cascode bias of starve_mirror.
Supply: 2 uA (IBIAS) + 1 uA (PB) + 1 uA (NREF) + 1 uA (VCAS) = 5 uA.} -200 -300 0 0 0.3 0.3 {}
T {MN0 W/L=2/20: diode for IBIAS 2 uA; L of 20 um (the models' longest) for low 1/f noise: this chain's
noise reaches I_M through the offset DAC (docs/notes/bias.md)} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN1 W/L=1/20: half of MN0, 1 uA into the pfet diode MP1; long L for 1/f noise} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {MP1 W/L=2/20 lvt: pfet diode at 1 uA; long L for 1/f noise, lvt keeps |V_GS| well under VDD at ss_cold} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {MP2 W/L=2/20 lvt: copy of MP1, 1 uA into the NREF diode} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=NREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {MN2 W/L=1/20: NREF diode at 1 uA; offset_dac's MN_R (1/20) copies it 1:1} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=NREF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=NREF}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {MP3 W/L=2/20 lvt: copy of MP1, 1 uA into the VCAS diode} 940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP3 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VCAS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {W/L=0.42/12: narrow, long diode; VCAS = V_GS(casc) + V_DS(bottom), holds the
starving mirror's bottom devices saturated from 1 to 20 uA} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VCAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=NREF}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VCAS}
