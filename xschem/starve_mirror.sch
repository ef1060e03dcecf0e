v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starve_mirror: cascoded nfet diode at IN (the gain array's output current I_R) and three cascoded outputs
S1 S2 S3, one into each ring stage's nfet source. Wide-swing: the bottom devices' gates sit at IN, the
cascodes' at VCAS from bias. Keepers MK1..MK3 (drain VDD, gate VCAS) hold each output at or above about
0.4 V while its ring stage's nfet is off, so the cascode and bottom stay saturated and the large bottom
gates are never pulled into triode (without them the outputs fell to 0.1 V each cycle and the charge of
the bottom devices' C_gd made the ring fast and nonlinear: starve_mirror: design notes, section 1).} -20 -660 0 0 0.3 0.3 {}
T {MBD, MB1..MB3 (bottom), W/L=12/16: V_OV about 0.25 V at 10 uA keeps gm low (its 1/f noise is
referred to V_SG times gm*n*R_S/G); 192 um2 each for 1/f noise (11 uV rms each in the noise row)
and matching} 180 150 0 0 0.2 0.2 {}
T {MCD, MC1..MC3 (cascode), W/L=4/1: its V_GS stays above the lvt keeper's by more than its own
V_DSsat, so it stays saturated when the keeper clamps S (W/L of 8 went into triode there and the
ring bowed convex)} 180 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 1 {name=MCD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=MBD W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MC1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB1 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -140 0 0 {name=MC2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MB2 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=MC3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MB3 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 0 0 1 {name=l8 lab=VSS}
T {MK1..MK3 (keeper), W/L=4/0.5 nfet_01v8_lvt: its low V_T clamps S above X plus the cascode's
V_DSsat, so the cascode and bottom never leave saturation and X does not move (a regular-V_T
keeper clamped too low: the ring bowed -2.4 % at tt); it conducts only while its stage's nfet is off} 380 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -340 0 0 {name=MK1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -340 0 0 {name=MK2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -340 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -340 0 0 {name=MK3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 180 -70 0 0 {name=l12 lab=XD}
C {devices/lab_wire.sym} 420 -70 0 0 {name=l13 lab=X1}
C {devices/lab_wire.sym} 640 -70 0 0 {name=l14 lab=X2}
C {devices/lab_wire.sym} 860 -70 0 0 {name=l15 lab=X3}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 120 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -230 0 1 {name=p3 lab=VCAS}
C {devices/iopin.sym} 40 -190 0 1 {name=p4 lab=IN}
C {devices/iopin.sym} 480 -280 0 0 {name=p5 lab=S1}
C {devices/iopin.sym} 700 -280 0 0 {name=p6 lab=S2}
C {devices/iopin.sym} 920 -280 0 0 {name=p7 lab=S3}
N 40 -420 860 -420 {}
N 420 -420 420 -370 {}
N 640 -420 640 -370 {}
N 860 -420 860 -370 {}
N 420 -310 420 -280 {}
N 420 -280 420 -170 {}
N 420 -280 480 -280 {}
N 640 -310 640 -280 {}
N 640 -280 640 -170 {}
N 640 -280 700 -280 {}
N 860 -310 860 -280 {}
N 860 -280 860 -170 {}
N 860 -280 920 -280 {}
N 40 -230 220 -230 {}
N 220 -230 220 -140 {}
N 220 -230 380 -230 {}
N 380 -340 380 -230 {}
N 380 -230 380 -140 {}
N 380 -230 600 -230 {}
N 600 -340 600 -230 {}
N 600 -230 600 -140 {}
N 600 -230 820 -230 {}
N 820 -340 820 -230 {}
N 820 -230 820 -140 {}
N 180 -110 180 -30 {}
N 420 -110 420 -30 {}
N 640 -110 640 -30 {}
N 860 -110 860 -30 {}
N 180 30 180 120 {}
N 420 30 420 120 {}
N 640 30 640 120 {}
N 860 30 860 120 {}
N 40 120 860 120 {}
N 40 -190 100 -190 {}
N 100 -190 180 -190 {}
N 180 -190 180 -170 {}
N 100 -190 100 70 {}
N 100 70 220 70 {}
N 220 0 220 70 {}
N 220 70 380 70 {}
N 380 0 380 70 {}
N 380 70 600 70 {}
N 600 0 600 70 {}
N 600 70 820 70 {}
N 820 0 820 70 {}
