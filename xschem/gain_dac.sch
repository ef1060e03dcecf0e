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
pull-up. No switch sits in a current path.} -200 -400 0 0 0.3 0.3 {}
T {unit W/L=0.84/8 lvt: L of 1 um or more (R9); long L for 1/f noise and ratio accuracy;
lvt keeps the diode's V_SG under 0.9 V at ss_cold (stack budget)} -200 120 0 0 0.2 0.2 {}
T {MD: diode of 162 unit-wide fingers (W=136.08, nf=162); MF: fixed output of 58 separate unit instances, so the steps keep their ratio to it;
single devices sized as whole numbers of units; the switched groups are separate unit instances} -200 160 0 0 0.2 0.2 {}
T {switches and the code inverters (MIN, MIP, MS, MU) W/L=0.42/0.15: minimum size; they carry no current (static code levels and gate lines)} -200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD W=136.08 L=8 nf=162 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMDd lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMDg lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMDs lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMDb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MF[57:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=lfd lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=lfg lab=D}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lfs lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=lfb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MG0 W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=lg0d lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=lg0g lab=PG0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lg0s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lg0b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MG1[1:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=lg1d lab=OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=lg1g lab=PG1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lg1s lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=lg1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MG2[3:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=lg2d lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=lg2g lab=PG2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lg2s lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=lg2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MG3[7:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lg3d lab=OUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=lg3g lab=PG3}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lg3s lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lg3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MG4[15:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lg4d lab=OUT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lg4g lab=PG4}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lg4s lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lg4b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MG5[31:0] W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lg5d lab=OUT}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lg5g lab=PG5}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lg5s lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lg5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMIN0d lab=GB0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMIN0g lab=G[0]}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMIN0s lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMIN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lMIP0d lab=GB0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMIP0g lab=G[0]}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lMIP0s lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lMIP0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lMS0d lab=PG0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lMS0g lab=GB0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lMS0s lab=D}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lMS0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lMU0d lab=PG0}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMU0g lab=G[0]}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMU0s lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lMU0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lMIN1d lab=GB1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lMIN1g lab=G[1]}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lMIN1s lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lMIN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 1 {name=lMIP1d lab=GB1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lMIP1g lab=G[1]}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lMIP1s lab=VDD}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lMIP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=lMS1d lab=PG1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lMS1g lab=GB1}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=lMS1s lab=D}
C {devices/lab_pin.sym} 2820 0 0 1 {name=lMS1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lMU1d lab=PG1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lMU1g lab=G[1]}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lMU1s lab=VDD}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lMU1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=lMIN2d lab=GB2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=lMIN2g lab=G[2]}
C {devices/lab_pin.sym} 3220 30 0 1 {name=lMIN2s lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=lMIN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 1 {name=lMIP2d lab=GB2}
C {devices/lab_pin.sym} 3380 0 0 0 {name=lMIP2g lab=G[2]}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=lMIP2s lab=VDD}
C {devices/lab_pin.sym} 3420 0 0 1 {name=lMIP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lMS2d lab=PG2}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lMS2g lab=GB2}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lMS2s lab=D}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lMS2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 1 {name=lMU2d lab=PG2}
C {devices/lab_pin.sym} 3780 0 0 0 {name=lMU2g lab=G[2]}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=lMU2s lab=VDD}
C {devices/lab_pin.sym} 3820 0 0 1 {name=lMU2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=lMIN3d lab=GB3}
C {devices/lab_pin.sym} 3980 0 0 0 {name=lMIN3g lab=G[3]}
C {devices/lab_pin.sym} 4020 30 0 1 {name=lMIN3s lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=lMIN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 1 {name=lMIP3d lab=GB3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lMIP3g lab=G[3]}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=lMIP3s lab=VDD}
C {devices/lab_pin.sym} 4220 0 0 1 {name=lMIP3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 30 0 1 {name=lMS3d lab=PG3}
C {devices/lab_pin.sym} 4380 0 0 0 {name=lMS3g lab=GB3}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=lMS3s lab=D}
C {devices/lab_pin.sym} 4420 0 0 1 {name=lMS3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 30 0 1 {name=lMU3d lab=PG3}
C {devices/lab_pin.sym} 4580 0 0 0 {name=lMU3g lab=G[3]}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=lMU3s lab=VDD}
C {devices/lab_pin.sym} 4620 0 0 1 {name=lMU3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=lMIN4d lab=GB4}
C {devices/lab_pin.sym} 4780 0 0 0 {name=lMIN4g lab=G[4]}
C {devices/lab_pin.sym} 4820 30 0 1 {name=lMIN4s lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 1 {name=lMIN4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 30 0 1 {name=lMIP4d lab=GB4}
C {devices/lab_pin.sym} 4980 0 0 0 {name=lMIP4g lab=G[4]}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=lMIP4s lab=VDD}
C {devices/lab_pin.sym} 5020 0 0 1 {name=lMIP4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 30 0 1 {name=lMS4d lab=PG4}
C {devices/lab_pin.sym} 5180 0 0 0 {name=lMS4g lab=GB4}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=lMS4s lab=D}
C {devices/lab_pin.sym} 5220 0 0 1 {name=lMS4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MU4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 30 0 1 {name=lMU4d lab=PG4}
C {devices/lab_pin.sym} 5380 0 0 0 {name=lMU4g lab=G[4]}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=lMU4s lab=VDD}
C {devices/lab_pin.sym} 5420 0 0 1 {name=lMU4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=lMIN5d lab=GB5}
C {devices/lab_pin.sym} 5580 0 0 0 {name=lMIN5g lab=G[5]}
C {devices/lab_pin.sym} 5620 30 0 1 {name=lMIN5s lab=VSS}
C {devices/lab_pin.sym} 5620 0 0 1 {name=lMIN5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 30 0 1 {name=lMIP5d lab=GB5}
C {devices/lab_pin.sym} 5780 0 0 0 {name=lMIP5g lab=G[5]}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=lMIP5s lab=VDD}
C {devices/lab_pin.sym} 5820 0 0 1 {name=lMIP5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=MS5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 30 0 1 {name=lMS5d lab=PG5}
C {devices/lab_pin.sym} 5980 0 0 0 {name=lMS5g lab=GB5}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=lMS5s lab=D}
C {devices/lab_pin.sym} 6020 0 0 1 {name=lMS5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MU5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 30 0 1 {name=lMU5d lab=PG5}
C {devices/lab_pin.sym} 6180 0 0 0 {name=lMU5g lab=G[5]}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=lMU5s lab=VDD}
C {devices/lab_pin.sym} 6220 0 0 1 {name=lMU5b lab=VDD}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=D}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=G[5:0]}
