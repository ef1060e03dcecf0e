v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_dac: pfet_01v8_lvt diode MD at D carrying I_M = I_S - I_P - O*I_U; output to OUT: a fixed part of
58 units plus 6 binary groups of units (1 to 32), so G(g) = (58 + g) * unit / diode. Reset code 42
(second plan review, case 3): one code is 1.0 % of G(42); code 5 gives 0.63 and code 60 gives 1.18 of
G(42). G(42) = 100 / 162 = 0.62: the trim bench at 27 C, 1.8 V needs about 0.59, 0.81 and 1.07 of the
first G(42) (0.66) at ff, tt and ss, so 0.62 puts ff near code 5 and ss near code 56.
Units switch at the gate: on, the gate line D through a pfet pass device; off, VDD through a pfet
pull-up. No switch sits in a current path.} -40 -260 0 0 0.3 0.3 {}
T {unit W/L=0.84/8 lvt: L of 1 um or more (R9); long L for 1/f noise and ratio
accuracy; lvt keeps the diode's V_SG under 0.9 V at ss_cold (stack budget)} 500 10 0 0 0.2 0.2 {}
T {MD: diode of 162 unit-wide fingers (W=136.08, nf=162); MF: fixed output of 58
separate unit instances, so the steps keep their ratio to it; single devices sized as
whole numbers of units; the switched groups MG0..MG5 are separate unit instances} 500 60 0 0 0.2 0.2 {}
T {switches and the code inverters (MIN, MIP, MS, MU) W/L=0.42/0.15: minimum size;
they carry no current (static code levels and gate lines)} 500 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 70 0 1 {name=MD W=136.08 L=8 nf=162 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 70 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 70 0 0 {name=MF[57:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 310 0 0 {name=MG0 W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 310 0 0 {name=MG1[1:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 310 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 630 0 0 {name=MG2[3:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 630 0 0 {name=MG3[7:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 630 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 950 0 0 {name=MG4[15:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 950 0 0 {name=MG5[31:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 950 950 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 430 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 430 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 310 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 310 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 430 2 1 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 430 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 310 0 0 {name=MU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 310 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 430 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 310 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 430 2 1 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 310 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 310 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 750 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 750 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 630 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 630 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 750 2 1 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 750 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 630 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 630 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 630 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 750 2 1 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 630 0 0 {name=MU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 630 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 70 1070 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 1070 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 70 950 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 950 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 1070 2 1 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 1070 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 230 950 0 0 {name=MU4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 950 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1070 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 1070 2 1 {name=MS5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 950 0 0 {name=MU5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 10 260 0 0 {name=l34 lab=G[0]}
C {devices/lab_pin.sym} 420 370 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 250 480 0 1 {name=l36 lab=D}
C {devices/lab_pin.sym} 540 260 0 0 {name=l37 lab=G[1]}
C {devices/lab_pin.sym} 950 370 0 1 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 780 480 0 1 {name=l39 lab=D}
C {devices/lab_pin.sym} 20 560 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 20 820 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 10 580 0 0 {name=l42 lab=G[2]}
C {devices/lab_pin.sym} 420 690 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 250 800 0 1 {name=l44 lab=D}
C {devices/lab_pin.sym} 540 580 0 0 {name=l45 lab=G[3]}
C {devices/lab_pin.sym} 950 690 0 1 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 780 800 0 1 {name=l47 lab=D}
C {devices/lab_pin.sym} 20 880 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 10 900 0 0 {name=l50 lab=G[4]}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 250 1120 0 1 {name=l52 lab=D}
C {devices/lab_pin.sym} 540 900 0 0 {name=l53 lab=G[5]}
C {devices/lab_pin.sym} 950 1010 0 1 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 780 1120 0 1 {name=l55 lab=D}
C {devices/iopin.sym} 20 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 500 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 130 0 1 {name=p3 lab=D}
C {devices/iopin.sym} 420 130 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 20 -60 0 0 {name=p5 lab=G[5:0]}
N 20 0 320 0 {}
N 130 0 130 40 {}
N 320 0 320 40 {}
N 170 70 220 70 {}
N 220 70 280 70 {}
N 220 70 220 130 {}
N 220 130 130 130 {}
N 130 100 130 130 {}
N 20 130 130 130 {}
N 320 100 320 130 {}
N 320 130 420 130 {}
N 20 240 950 240 {}
N 20 500 950 500 {}
N 90 240 90 280 {}
N 90 340 90 370 {}
N 90 370 90 400 {}
N 90 460 90 500 {}
N 10 260 50 260 {}
N 50 260 50 310 {}
N 50 310 50 430 {}
N 50 260 190 260 {}
N 190 260 190 310 {}
N 190 310 210 310 {}
N 90 370 180 370 {}
N 180 370 180 430 {}
N 180 430 210 430 {}
N 250 240 250 280 {}
N 250 340 250 370 {}
N 250 370 250 400 {}
N 250 370 360 370 {}
N 360 370 360 310 {}
N 360 310 380 310 {}
N 250 460 250 480 {}
N 420 240 420 280 {}
N 420 340 420 370 {}
N 620 240 620 280 {}
N 620 340 620 370 {}
N 620 370 620 400 {}
N 620 460 620 500 {}
N 540 260 580 260 {}
N 580 260 580 310 {}
N 580 310 580 430 {}
N 580 260 720 260 {}
N 720 260 720 310 {}
N 720 310 740 310 {}
N 620 370 710 370 {}
N 710 370 710 430 {}
N 710 430 740 430 {}
N 780 240 780 280 {}
N 780 340 780 370 {}
N 780 370 780 400 {}
N 780 370 890 370 {}
N 890 370 890 310 {}
N 890 310 910 310 {}
N 780 460 780 480 {}
N 950 240 950 280 {}
N 950 340 950 370 {}
N 20 560 950 560 {}
N 20 820 950 820 {}
N 90 560 90 600 {}
N 90 660 90 690 {}
N 90 690 90 720 {}
N 90 780 90 820 {}
N 10 580 50 580 {}
N 50 580 50 630 {}
N 50 630 50 750 {}
N 50 580 190 580 {}
N 190 580 190 630 {}
N 190 630 210 630 {}
N 90 690 180 690 {}
N 180 690 180 750 {}
N 180 750 210 750 {}
N 250 560 250 600 {}
N 250 660 250 690 {}
N 250 690 250 720 {}
N 250 690 360 690 {}
N 360 690 360 630 {}
N 360 630 380 630 {}
N 250 780 250 800 {}
N 420 560 420 600 {}
N 420 660 420 690 {}
N 620 560 620 600 {}
N 620 660 620 690 {}
N 620 690 620 720 {}
N 620 780 620 820 {}
N 540 580 580 580 {}
N 580 580 580 630 {}
N 580 630 580 750 {}
N 580 580 720 580 {}
N 720 580 720 630 {}
N 720 630 740 630 {}
N 620 690 710 690 {}
N 710 690 710 750 {}
N 710 750 740 750 {}
N 780 560 780 600 {}
N 780 660 780 690 {}
N 780 690 780 720 {}
N 780 690 890 690 {}
N 890 690 890 630 {}
N 890 630 910 630 {}
N 780 780 780 800 {}
N 950 560 950 600 {}
N 950 660 950 690 {}
N 20 880 950 880 {}
N 20 1140 950 1140 {}
N 90 880 90 920 {}
N 90 980 90 1010 {}
N 90 1010 90 1040 {}
N 90 1100 90 1140 {}
N 10 900 50 900 {}
N 50 900 50 950 {}
N 50 950 50 1070 {}
N 50 900 190 900 {}
N 190 900 190 950 {}
N 190 950 210 950 {}
N 90 1010 180 1010 {}
N 180 1010 180 1070 {}
N 180 1070 210 1070 {}
N 250 880 250 920 {}
N 250 980 250 1010 {}
N 250 1010 250 1040 {}
N 250 1010 360 1010 {}
N 360 1010 360 950 {}
N 360 950 380 950 {}
N 250 1100 250 1120 {}
N 420 880 420 920 {}
N 420 980 420 1010 {}
N 620 880 620 920 {}
N 620 980 620 1010 {}
N 620 1010 620 1040 {}
N 620 1100 620 1140 {}
N 540 900 580 900 {}
N 580 900 580 950 {}
N 580 950 580 1070 {}
N 580 900 720 900 {}
N 720 900 720 950 {}
N 720 950 740 950 {}
N 620 1010 710 1010 {}
N 710 1010 710 1070 {}
N 710 1070 740 1070 {}
N 780 880 780 920 {}
N 780 980 780 1010 {}
N 780 1010 780 1040 {}
N 780 1010 890 1010 {}
N 890 1010 890 950 {}
N 890 950 910 950 {}
N 780 1100 780 1120 {}
N 950 880 950 920 {}
N 950 980 950 1010 {}
