v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starve_mirror: cascoded nfet diode at IN (the gain array's output current I_R) and three cascoded
outputs S1 S2 S3, one into each ring stage's nfet source. Wide-swing: the bottom devices' gates sit at IN,
the cascodes' at VCAS from bias. Keepers MK1..MK3 (drain VDD, gate VCAS) hold each output at or above
about 0.4 V while its ring stage's nfet is off, so the cascode and bottom stay saturated and the large
bottom gates are never pulled into triode (without them the outputs fell to 0.1 V each cycle and the
charge of the bottom devices' C_gd made the ring fast and nonlinear: docs/notes/starve_mirror.md).} -200 -300 0 0 0.3 0.3 {}
T {bottom, W/L=12/16: V_OV about 0.25 V at 10 uA keeps gm low (its 1/f noise is referred to V_SG
times gm*n*R_S/G); 192 um2 each for 1/f noise (11 uV rms each in the noise row) and matching} -200 100 0 0 0.2 0.2 {}
T {cascode, W/L=4/1: its V_GS stays above the lvt keeper's by more than its own V_DSsat, so it
stays saturated when the keeper clamps S (W/L of 8 went into triode there and the ring bowed convex)} -200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMCDd lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMCDg lab=VCAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMCDs lab=XD}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMCDb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBD W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMBDd lab=XD}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMBDg lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMBDs lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMBDb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MC1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMC1d lab=S1}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMC1g lab=VCAS}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMC1s lab=X1}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMC1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB1 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMB1d lab=X1}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMB1g lab=IN}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMB1s lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MC2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMC2d lab=S2}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMC2g lab=VCAS}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMC2s lab=X2}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMC2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB2 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMB2d lab=X2}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMB2g lab=IN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMB2s lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMB2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMC3d lab=S3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMC3g lab=VCAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMC3s lab=X3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMC3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB3 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lMB3d lab=X3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lMB3g lab=IN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lMB3s lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lMB3b lab=VSS}
T {keeper, W/L=4/0.5 nfet_01v8_lvt: its low V_T clamps S above X plus the cascode's V_DSsat, so
the cascode and bottom never leave saturation and X does not move (a regular-V_T keeper clamped
too low: the ring bowed -2.4 % at tt); it conducts only while its stage's nfet is off} -200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MK1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMK1d lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMK1g lab=VCAS}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMK1s lab=S1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMK1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MK2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lMK2d lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMK2g lab=VCAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lMK2s lab=S2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lMK2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MK3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lMK3d lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lMK3g lab=VCAS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lMK3s lab=S3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lMK3b lab=VSS}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=IN}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=S1}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=S2}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=S3}
