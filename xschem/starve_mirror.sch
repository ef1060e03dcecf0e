v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starve_mirror: cascoded nfet diode at IN (the gain array's output current I_R) and three cascoded outputs
S1 S2 S3, one into each ring stage's nfet source. Keepers MK1..MK3 (drain VDD, gate VKEEP) feed each
output while its stage's nfet is off and clamp S under the level at which the next stage's pull-up
takes over. The cell makes its own bias lines from copies of I_R, with no op-amp: VKEEP from replicas
of the ring's pull-up and of the keeper, VCAS from a diode; each line carries a MIM. Rows on the drawn
macro (benches/stack_margin.sp, top of the span, offset 0, gain 63, four corners): cascode_margin
58 to 80 mV, ring_floor 0.17 to 0.21 V, fall_current under 0.09 %, bias_ripple under 2.2 mV; met
at seven crossings too (figures and runs: starve_mirror: design notes).} -20 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -520 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -480 0 1 {name=p3 lab=IN}
C {devices/iopin.sym} -100 -440 0 1 {name=p4 lab=S1}
C {devices/iopin.sym} -100 -400 0 1 {name=p5 lab=S2}
C {devices/iopin.sym} -100 -360 0 1 {name=p6 lab=S3}
C {devices/iopin.sym} -100 -320 0 1 {name=p7 lab=VCAS}
C {devices/iopin.sym} -100 -280 0 1 {name=p8 lab=VKEEP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MCD W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l3 lab=XD}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBD W=24 L=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=XD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MK1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=VKEEP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=S1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MC1 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=S1}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l14 lab=VCAS}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB1 W=24 L=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MK2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 lab=VKEEP}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l23 lab=S2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MC2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l25 lab=S2}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l27 lab=X2}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB2 W=24 L=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=X2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=IN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MK3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l34 lab=VKEEP}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l35 lab=S3}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MC3 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l37 lab=S3}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l39 lab=X3}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB3 W=24 L=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=X3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=IN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
T {MBD, MB1..MB3 (bottom), W/L=24/12, two fingers: V_DSAT 0.17 V (ss_cold) to 0.24 V (ff_hot) at the top
of the span, low enough that the cascode fits under the clamp; they stay 58 to 80 mV above V_DSAT over
whole periods (row cascode_margin); 288 um2 of gate each for 1/f noise and matching} 140 80 0 0 0.2 0.2 {}
T {MCD, MC1..MC3 (cascode), W/L=8/0.5, two fingers: V_DSAT 0.075 to 0.1 V; at the clamp they keep 132 mV
(ss_cold) to 318 mV (ff_hot) above it (row cascode_margin, cascode part)} 140 -200 0 0 0.2 0.2 {}
T {MK1..MK3 (keeper), nfet_01v8_lvt W/L=4/0.5: carries I_R while its stage is off; at the falls'
level of S (s_fall_v) it is off, and the third cascode's fall current stays within 0.09 % of I_R
(row fall_current)} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -460 0 0 {name=MPT W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l45 lab=G}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l46 lab=C}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -300 0 0 {name=RK1
L=13
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l49 lab=G}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l50 lab=R1}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -180 0 0 {name=RK2
L=13
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l52 lab=R1}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l53 lab=VKEEP}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MKR W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l55 lab=VKEEP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l56 lab=G}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l57 lab=C}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MNK W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l59 lab=C}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l60 lab=IN}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -60 0 0 {name=CK model=cap_mim_m3_1 W=30 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l63 lab=VKEEP}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l64 lab=VSS}
T {VKEEP: one branch at I_R/8 (MNK). MPT, gate on C, must carry I_R/8, so C sits at the ring's
takeover level; MKR sets G = C + V_GS(MKR); VKEEP = G - I_R/8 * RK, and a keeper at I_R clamps S at
VKEEP - V_GS(MK) = C - I_R/8 * RK - (V_GS(MK) - V_GS(MKR)). The loop C -> MPT -> G -> MKR -> C is
negative feedback with one high-impedance node (G): a defined operating point with no op-amp. The
clamp follows VDD: ring_floor at ss_cold reads 0.173 V at 1.71 V and 0.175 V at 1.89 V} 1360 -560 0 0 0.2 0.2 {}
T {MPT pfet_01v8_hvt W/L=3/0.35: the ring's pull-up (24/0.35) at 1/8 of its width and of I_R, so
C = VDD - V_SG at the pull-up's current density, the takeover level, over process, temperature and VDD} 1360 -470 0 0 0.2 0.2 {}
T {RK1, RK2 res_high_po_0p35 L=13 each: a drop in proportion to I_R added to MKR's step; with it
RING's low level sits 0.17 to 0.21 V under the takeover level at the top of the span (row ring_floor)} 1360 -300 0 0 0.2 0.2 {}
T {MKR nfet_01v8_lvt W/L=32/0.5, eight fingers of the keeper's 4/0.5: at I_R/8 it runs at 1/64 of the
keeper's current density, so V_GS(MK) - V_GS(MKR) gives most of the clamp's distance under the
takeover level and holds it over the span (with a larger RK instead, nonlinearity read 0.81 % FS at
ss_cold; with this one 0.07)} 1360 -10 0 0 0.2 0.2 {}
T {MNK W/L=3/12: an uncascoded 1/8 copy of the bottom devices (gate IN): the generator's current I_R/8} 1360 110 0 0 0.2 0.2 {}
T {CK MIM 30x16.5 um (1.0 pF): the keepers' gates take charge from S each cycle; VKEEP ripples
1.6 to 2.1 mV peak to peak (row bias_ripple)} 1360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=MNV W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l65 lab=PD}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l66 lab=IN}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l69 lab=PD}
C {devices/lab_pin.sym} 880 700 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 920 670 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 920 700 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPE W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l73 lab=VCAS}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=MCR W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l77 lab=VCAS}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l78 lab=VCAS}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=CV model=cap_mim_m3_1 W=30 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l81 lab=VCAS}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l82 lab=VSS}
T {VCAS: MNV, a second uncascoded 1/8 copy of the bottoms, feeds the pfet mirror MPD/MPE, which
copies I_R/8 into the diode MCR. X = V_GS(MCR) - V_GS(cascode): both regular nfets at densities in a
fixed ratio, so X follows the bottoms' V_DSAT: X3 - V_DSAT = 59 to 81 mV at the four corners. At
start-up VCAS = 0 leaves IN high, MNV turns MPD and MPE on: no stable zero state (row startup)} 1360 250 0 0 0.2 0.2 {}
T {MPD, MPE pfet_01v8 W/L=2/4: a long pfet mirror, so VCAS's current copy stays within a few %
under mismatch (MCR's V_GS moves 0.23 V per unit of ln I): VCAS 0.982 to 0.999 V over 10 mismatch
samples at tt, where an hvt 3/0.35 copy of MPT gave 0.974 to 1.074 V over 6} 1360 690 0 0 0.2 0.2 {}
T {MNV W/L=3/12: as MNK, an uncascoded 1/8 copy of the bottoms (gate IN): VCAS's current I_R/8} 1360 590 0 0 0.2 0.2 {}
T {MCR W/L=1/16: a weak diode at I_R/8, so V_GS(MCR) exceeds the cascode's by the bottoms' V_DSAT
plus 59 to 81 mV; 1 um wide, since a 0.5 um diode's narrow-width V_T put X 26 mV higher at slow
process than at fast and cost the cascodes their margin at ss, 0 C, resistors low} 1360 400 0 0 0.2 0.2 {}
T {CV MIM 30x16.5 um (1.0 pF): the cascodes' gates see S's steps through C_gd; VCAS ripples under
1 mV (row bias_ripple)} 1360 490 0 0 0.2 0.2 {}
