v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_dac: sources a fixed pedestal I_P plus O*I_U into D, so that I_M = I_S - I_P - O*I_U.
MN_R copies NREF (0.9 uA) into the pfet diode MR (45 unit-wide fingers), so one unit carries I_U = 20 nA
at tt. Pedestal MP: 137 unit-wide fingers (I_P = 2.75 uA), so that the trim's offset codes at 27 C,
1.8 V fall near 40 (ss), 65 (tt) and 95 (ff). The range, 127 * I_U = 2.5 uA, spans the ss-to-ff
spread of the needed offset (1.1 uA at the trim bench) with spare for mismatch. Step: 0.2 % FS at ss.
7 binary groups of units (1 to 64) switched at the gate: on, the line PREF through a pfet pass device;
off, VDD through a pfet pull-up.} -40 -360 0 0 0.3 0.3 {}
T {unit W/L=0.5/8 lvt: L of 1 um or more (R9); long L for matching of the binary steps;
W of 0.5 keeps W/nf inside a model bin} -40 -220 0 0 0.2 0.2 {}
T {MN_R W/L=1/20: same as bias's NREF diode, a 1:1 copy;
long L for low 1/f noise (bias: design notes, section 1)} -40 -180 0 0 0.2 0.2 {}
T {MP (pedestal) and MR (diode): one device each, with fingers as wide as a unit;
the 7 groups MO0..MO6 are separate unit instances} -40 -140 0 0 0.2 0.2 {}
T {switches and the code inverters (MIN, MIP, MS, MU) W/L=0.42/0.15: minimum size;
they carry no current (static code levels and gate lines)} 530 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 110 190 0 0 {name=MN_R W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 190 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 70 0 1 {name=MR W=22.5 L=8 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 70 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 70 0 0 {name=MP W=68.5 L=8 nf=137 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 70 0 0 {name=MO0 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 70 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 390 0 0 {name=MO1[1:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 390 0 0 {name=MO2[3:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 390 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 710 0 0 {name=MO3[7:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 710 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 710 0 0 {name=MO4[15:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 710 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1030 0 0 {name=MO5[31:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 1030 0 0 {name=MO6[63:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 1030 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 190 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 70 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 190 2 1 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 70 0 0 {name=MU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 510 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 510 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 390 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 390 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 510 2 1 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 510 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 390 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 390 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 510 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 390 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 510 2 1 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 390 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 390 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 830 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 830 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 710 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 710 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 830 2 1 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 830 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 710 0 0 {name=MU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 710 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 830 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 710 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 710 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 830 2 1 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 830 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 710 0 0 {name=MU4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 710 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 1150 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 1150 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 1030 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 1030 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 1150 2 1 {name=MS5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 1150 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 1030 0 0 {name=MU5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 1030 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1030 0 0 {name=MIP6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 1150 2 1 {name=MS6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 1030 0 0 {name=MU6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l38 lab=VDD}
C {devices/lab_wire.sym} 180 130 0 0 {name=l39 lab=PREF}
C {devices/lab_pin.sym} 540 20 0 0 {name=l40 lab=O[0]}
C {devices/lab_pin.sym} 950 130 0 1 {name=l41 lab=D}
C {devices/lab_pin.sym} 780 240 0 1 {name=l42 lab=PREF}
C {devices/lab_pin.sym} 20 320 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 580 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 10 340 0 0 {name=l45 lab=O[1]}
C {devices/lab_pin.sym} 420 450 0 1 {name=l46 lab=D}
C {devices/lab_pin.sym} 250 560 0 1 {name=l47 lab=PREF}
C {devices/lab_pin.sym} 540 340 0 0 {name=l48 lab=O[2]}
C {devices/lab_pin.sym} 950 450 0 1 {name=l49 lab=D}
C {devices/lab_pin.sym} 780 560 0 1 {name=l50 lab=PREF}
C {devices/lab_pin.sym} 20 640 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 10 660 0 0 {name=l53 lab=O[3]}
C {devices/lab_pin.sym} 420 770 0 1 {name=l54 lab=D}
C {devices/lab_pin.sym} 250 880 0 1 {name=l55 lab=PREF}
C {devices/lab_pin.sym} 540 660 0 0 {name=l56 lab=O[4]}
C {devices/lab_pin.sym} 950 770 0 1 {name=l57 lab=D}
C {devices/lab_pin.sym} 780 880 0 1 {name=l58 lab=PREF}
C {devices/lab_pin.sym} 20 960 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 10 980 0 0 {name=l61 lab=O[5]}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l62 lab=D}
C {devices/lab_pin.sym} 250 1200 0 1 {name=l63 lab=PREF}
C {devices/lab_pin.sym} 540 980 0 0 {name=l64 lab=O[6]}
C {devices/lab_pin.sym} 950 1090 0 1 {name=l65 lab=D}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l66 lab=PREF}
C {devices/iopin.sym} 20 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 260 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 190 0 1 {name=p3 lab=NREF}
C {devices/iopin.sym} 420 130 0 0 {name=p4 lab=D}
C {devices/ipin.sym} 20 -60 0 0 {name=p5 lab=O[6:0]}
N 20 0 950 0 {}
N 20 260 950 260 {}
N 130 0 130 40 {}
N 130 100 130 130 {}
N 130 130 130 160 {}
N 130 220 130 260 {}
N 20 190 90 190 {}
N 170 70 220 70 {}
N 220 70 280 70 {}
N 220 70 220 130 {}
N 220 130 130 130 {}
N 320 0 320 40 {}
N 320 100 320 130 {}
N 320 130 420 130 {}
N 620 0 620 40 {}
N 620 100 620 130 {}
N 620 130 620 160 {}
N 620 220 620 260 {}
N 540 20 580 20 {}
N 580 20 580 70 {}
N 580 70 580 190 {}
N 580 20 720 20 {}
N 720 20 720 70 {}
N 720 70 740 70 {}
N 620 130 710 130 {}
N 710 130 710 190 {}
N 710 190 740 190 {}
N 780 0 780 40 {}
N 780 100 780 130 {}
N 780 130 780 160 {}
N 780 130 890 130 {}
N 890 130 890 70 {}
N 890 70 910 70 {}
N 780 220 780 240 {}
N 950 0 950 40 {}
N 950 100 950 130 {}
N 20 320 950 320 {}
N 20 580 950 580 {}
N 90 320 90 360 {}
N 90 420 90 450 {}
N 90 450 90 480 {}
N 90 540 90 580 {}
N 10 340 50 340 {}
N 50 340 50 390 {}
N 50 390 50 510 {}
N 50 340 190 340 {}
N 190 340 190 390 {}
N 190 390 210 390 {}
N 90 450 180 450 {}
N 180 450 180 510 {}
N 180 510 210 510 {}
N 250 320 250 360 {}
N 250 420 250 450 {}
N 250 450 250 480 {}
N 250 450 360 450 {}
N 360 450 360 390 {}
N 360 390 380 390 {}
N 250 540 250 560 {}
N 420 320 420 360 {}
N 420 420 420 450 {}
N 620 320 620 360 {}
N 620 420 620 450 {}
N 620 450 620 480 {}
N 620 540 620 580 {}
N 540 340 580 340 {}
N 580 340 580 390 {}
N 580 390 580 510 {}
N 580 340 720 340 {}
N 720 340 720 390 {}
N 720 390 740 390 {}
N 620 450 710 450 {}
N 710 450 710 510 {}
N 710 510 740 510 {}
N 780 320 780 360 {}
N 780 420 780 450 {}
N 780 450 780 480 {}
N 780 450 890 450 {}
N 890 450 890 390 {}
N 890 390 910 390 {}
N 780 540 780 560 {}
N 950 320 950 360 {}
N 950 420 950 450 {}
N 20 640 950 640 {}
N 20 900 950 900 {}
N 90 640 90 680 {}
N 90 740 90 770 {}
N 90 770 90 800 {}
N 90 860 90 900 {}
N 10 660 50 660 {}
N 50 660 50 710 {}
N 50 710 50 830 {}
N 50 660 190 660 {}
N 190 660 190 710 {}
N 190 710 210 710 {}
N 90 770 180 770 {}
N 180 770 180 830 {}
N 180 830 210 830 {}
N 250 640 250 680 {}
N 250 740 250 770 {}
N 250 770 250 800 {}
N 250 770 360 770 {}
N 360 770 360 710 {}
N 360 710 380 710 {}
N 250 860 250 880 {}
N 420 640 420 680 {}
N 420 740 420 770 {}
N 620 640 620 680 {}
N 620 740 620 770 {}
N 620 770 620 800 {}
N 620 860 620 900 {}
N 540 660 580 660 {}
N 580 660 580 710 {}
N 580 710 580 830 {}
N 580 660 720 660 {}
N 720 660 720 710 {}
N 720 710 740 710 {}
N 620 770 710 770 {}
N 710 770 710 830 {}
N 710 830 740 830 {}
N 780 640 780 680 {}
N 780 740 780 770 {}
N 780 770 780 800 {}
N 780 770 890 770 {}
N 890 770 890 710 {}
N 890 710 910 710 {}
N 780 860 780 880 {}
N 950 640 950 680 {}
N 950 740 950 770 {}
N 20 960 950 960 {}
N 20 1220 950 1220 {}
N 90 960 90 1000 {}
N 90 1060 90 1090 {}
N 90 1090 90 1120 {}
N 90 1180 90 1220 {}
N 10 980 50 980 {}
N 50 980 50 1030 {}
N 50 1030 50 1150 {}
N 50 980 190 980 {}
N 190 980 190 1030 {}
N 190 1030 210 1030 {}
N 90 1090 180 1090 {}
N 180 1090 180 1150 {}
N 180 1150 210 1150 {}
N 250 960 250 1000 {}
N 250 1060 250 1090 {}
N 250 1090 250 1120 {}
N 250 1090 360 1090 {}
N 360 1090 360 1030 {}
N 360 1030 380 1030 {}
N 250 1180 250 1200 {}
N 420 960 420 1000 {}
N 420 1060 420 1090 {}
N 620 960 620 1000 {}
N 620 1060 620 1090 {}
N 620 1090 620 1120 {}
N 620 1180 620 1220 {}
N 540 980 580 980 {}
N 580 980 580 1030 {}
N 580 1030 580 1150 {}
N 580 980 720 980 {}
N 720 980 720 1030 {}
N 720 1030 740 1030 {}
N 620 1090 710 1090 {}
N 710 1090 710 1150 {}
N 710 1150 740 1150 {}
N 780 960 780 1000 {}
N 780 1060 780 1090 {}
N 780 1090 780 1120 {}
N 780 1090 890 1090 {}
N 890 1090 890 1030 {}
N 890 1030 910 1030 {}
N 780 1180 780 1200 {}
N 950 960 950 1000 {}
N 950 1060 950 1090 {}
