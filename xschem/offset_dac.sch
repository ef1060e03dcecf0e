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
off, VDD through a pfet pull-up.} -200 -400 0 0 0.3 0.3 {}
T {unit W/L=0.5/8 lvt: L of 1 um or more (R9); long L for matching of the binary steps; W of 0.5 keeps W/nf inside a model bin} -200 120 0 0 0.2 0.2 {}
T {MN_R W/L=1/20: same as bias's NREF diode, a 1:1 copy; long L for low 1/f noise (docs/notes/bias.md)} -200 160 0 0 0.2 0.2 {}
T {MP (pedestal) and MR (diode): one device each, with fingers as wide as a unit; the 7 groups are separate unit instances} -200 200 0 0 0.2 0.2 {}
T {switches and the code inverters (MIN, MIP, MS, MU) W/L=0.42/0.15: minimum size; they carry no current (static code levels and gate lines)} -200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_R W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMN_Rd lab=PREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMN_Rg lab=NREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMN_Rs lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMN_Rb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MR W=22.5 L=8 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=lrd lab=PREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=lrg lab=PREF}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lrs lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=lrb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP W=68.5 L=8 nf=137 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMPd lab=D}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMPg lab=PREF}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMPs lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMPb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MO0 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=lo0d lab=D}
C {devices/lab_pin.sym} 580 0 0 0 {name=lo0g lab=PG0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lo0s lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=lo0b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MO1[1:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=lo1d lab=D}
C {devices/lab_pin.sym} 780 0 0 0 {name=lo1g lab=PG1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lo1s lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=lo1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MO2[3:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lo2d lab=D}
C {devices/lab_pin.sym} 980 0 0 0 {name=lo2g lab=PG2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lo2s lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lo2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MO3[7:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lo3d lab=D}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lo3g lab=PG3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lo3s lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lo3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MO4[15:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lo4d lab=D}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lo4g lab=PG4}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lo4s lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lo4b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MO5[31:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lo5d lab=D}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lo5g lab=PG5}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lo5s lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lo5b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MO6[63:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lo6d lab=D}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lo6g lab=PG6}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lo6s lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lo6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lMIN0d lab=OB0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lMIN0g lab=O[0]}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lMIN0s lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lMIN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lMIP0d lab=OB0}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMIP0g lab=O[0]}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMIP0s lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lMIP0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lMS0d lab=PG0}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lMS0g lab=OB0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lMS0s lab=PREF}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lMS0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 1 {name=lMU0d lab=PG0}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lMU0g lab=O[0]}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lMU0s lab=VDD}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lMU0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=lMIN1d lab=OB1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lMIN1g lab=O[1]}
C {devices/lab_pin.sym} 2820 30 0 1 {name=lMIN1s lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=lMIN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lMIP1d lab=OB1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lMIP1g lab=O[1]}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lMIP1s lab=VDD}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lMIP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=lMS1d lab=PG1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=lMS1g lab=OB1}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=lMS1s lab=PREF}
C {devices/lab_pin.sym} 3220 0 0 1 {name=lMS1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 1 {name=lMU1d lab=PG1}
C {devices/lab_pin.sym} 3380 0 0 0 {name=lMU1g lab=O[1]}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=lMU1s lab=VDD}
C {devices/lab_pin.sym} 3420 0 0 1 {name=lMU1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lMIN2d lab=OB2}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lMIN2g lab=O[2]}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lMIN2s lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lMIN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 1 {name=lMIP2d lab=OB2}
C {devices/lab_pin.sym} 3780 0 0 0 {name=lMIP2g lab=O[2]}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=lMIP2s lab=VDD}
C {devices/lab_pin.sym} 3820 0 0 1 {name=lMIP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 1 {name=lMS2d lab=PG2}
C {devices/lab_pin.sym} 3980 0 0 0 {name=lMS2g lab=OB2}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=lMS2s lab=PREF}
C {devices/lab_pin.sym} 4020 0 0 1 {name=lMS2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 1 {name=lMU2d lab=PG2}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lMU2g lab=O[2]}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=lMU2s lab=VDD}
C {devices/lab_pin.sym} 4220 0 0 1 {name=lMU2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=lMIN3d lab=OB3}
C {devices/lab_pin.sym} 4380 0 0 0 {name=lMIN3g lab=O[3]}
C {devices/lab_pin.sym} 4420 30 0 1 {name=lMIN3s lab=VSS}
C {devices/lab_pin.sym} 4420 0 0 1 {name=lMIN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 30 0 1 {name=lMIP3d lab=OB3}
C {devices/lab_pin.sym} 4580 0 0 0 {name=lMIP3g lab=O[3]}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=lMIP3s lab=VDD}
C {devices/lab_pin.sym} 4620 0 0 1 {name=lMIP3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 1 {name=lMS3d lab=PG3}
C {devices/lab_pin.sym} 4780 0 0 0 {name=lMS3g lab=OB3}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=lMS3s lab=PREF}
C {devices/lab_pin.sym} 4820 0 0 1 {name=lMS3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=MU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 30 0 1 {name=lMU3d lab=PG3}
C {devices/lab_pin.sym} 4980 0 0 0 {name=lMU3g lab=O[3]}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=lMU3s lab=VDD}
C {devices/lab_pin.sym} 5020 0 0 1 {name=lMU3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=lMIN4d lab=OB4}
C {devices/lab_pin.sym} 5180 0 0 0 {name=lMIN4g lab=O[4]}
C {devices/lab_pin.sym} 5220 30 0 1 {name=lMIN4s lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 1 {name=lMIN4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 30 0 1 {name=lMIP4d lab=OB4}
C {devices/lab_pin.sym} 5380 0 0 0 {name=lMIP4g lab=O[4]}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=lMIP4s lab=VDD}
C {devices/lab_pin.sym} 5420 0 0 1 {name=lMIP4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 30 0 1 {name=lMS4d lab=PG4}
C {devices/lab_pin.sym} 5580 0 0 0 {name=lMS4g lab=OB4}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=lMS4s lab=PREF}
C {devices/lab_pin.sym} 5620 0 0 1 {name=lMS4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MU4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 30 0 1 {name=lMU4d lab=PG4}
C {devices/lab_pin.sym} 5780 0 0 0 {name=lMU4g lab=O[4]}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=lMU4s lab=VDD}
C {devices/lab_pin.sym} 5820 0 0 1 {name=lMU4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=lMIN5d lab=OB5}
C {devices/lab_pin.sym} 5980 0 0 0 {name=lMIN5g lab=O[5]}
C {devices/lab_pin.sym} 6020 30 0 1 {name=lMIN5s lab=VSS}
C {devices/lab_pin.sym} 6020 0 0 1 {name=lMIN5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 30 0 1 {name=lMIP5d lab=OB5}
C {devices/lab_pin.sym} 6180 0 0 0 {name=lMIP5g lab=O[5]}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=lMIP5s lab=VDD}
C {devices/lab_pin.sym} 6220 0 0 1 {name=lMIP5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MS5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 30 0 1 {name=lMS5d lab=PG5}
C {devices/lab_pin.sym} 6380 0 0 0 {name=lMS5g lab=OB5}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=lMS5s lab=PREF}
C {devices/lab_pin.sym} 6420 0 0 1 {name=lMS5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6600 0 0 0 {name=MU5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 30 0 1 {name=lMU5d lab=PG5}
C {devices/lab_pin.sym} 6580 0 0 0 {name=lMU5g lab=O[5]}
C {devices/lab_pin.sym} 6620 -30 0 1 {name=lMU5s lab=VDD}
C {devices/lab_pin.sym} 6620 0 0 1 {name=lMU5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6800 0 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -30 0 1 {name=lMIN6d lab=OB6}
C {devices/lab_pin.sym} 6780 0 0 0 {name=lMIN6g lab=O[6]}
C {devices/lab_pin.sym} 6820 30 0 1 {name=lMIN6s lab=VSS}
C {devices/lab_pin.sym} 6820 0 0 1 {name=lMIN6b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MIP6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 30 0 1 {name=lMIP6d lab=OB6}
C {devices/lab_pin.sym} 6980 0 0 0 {name=lMIP6g lab=O[6]}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=lMIP6s lab=VDD}
C {devices/lab_pin.sym} 7020 0 0 1 {name=lMIP6b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 0 0 0 {name=MS6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 30 0 1 {name=lMS6d lab=PG6}
C {devices/lab_pin.sym} 7180 0 0 0 {name=lMS6g lab=OB6}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=lMS6s lab=PREF}
C {devices/lab_pin.sym} 7220 0 0 1 {name=lMS6b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7400 0 0 0 {name=MU6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 30 0 1 {name=lMU6d lab=PG6}
C {devices/lab_pin.sym} 7380 0 0 0 {name=lMU6g lab=O[6]}
C {devices/lab_pin.sym} 7420 -30 0 1 {name=lMU6s lab=VDD}
C {devices/lab_pin.sym} 7420 0 0 1 {name=lMU6b lab=VDD}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=NREF}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=O[6:0]}
