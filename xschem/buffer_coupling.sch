v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_coupling: input inverter IN -> in_n, C_0 from in_n to X, C_X from X to VSS,
R_F from VM (the replica's trip, in buffer_inverters) to X.} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -220 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 240 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 0 0 1 {name=p3 lab=IN}
C {devices/iopin.sym} 300 300 0 0 {name=p4 lab=X}
C {devices/iopin.sym} 300 -300 0 0 {name=p5 lab=VM}
C {sky130_fd_pr/pfet_01v8.sym} 140 -80 0 0 {name=MP0
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l1 lab=VDD}
T {MP0 W/L=1.5/0.15: swings in_n rail to rail
at 60 MHz, ss_cold, into C_0 in series with
x (~0.08 pF) while IN sits at the ring's
0.39-0.53 V low level; short, so IN sees ~3 fF} 0 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 80 0 0 {name=MN0
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 80 0 1 {name=l2 lab=VSS}
T {MN0 W/L=0.42/0.5: little current with its gate at
the ring's low level; slower falls of in_n keep y's
undershoot small. Inverter 0's gates are IN's only
load (3.2-3.6 fF): C_0 straight on IN fed R_F's
current into the ring node} 0 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 120 0 0 {name=C0 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {C0 MIM 12x12 um (0.30 pF) against ~0.11 pF on X: x follows
in_n by alpha 0.72-0.76 about VM; inverter 0 sees ~0.08 pF;
bottom plate (metal3) on X} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 340 0 0 {name=CX model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l3 lab=VSS}
T {CX MIM 7x7 um (0.10 pF): with the inverters' gates
and C0's bottom plate sets x's swing under VDD+0.1 V
and 0.2 V past the trip on both sides at duty 0.56-0.66} 0 450 0 0 0.2 0.2 {}
T {RF1..RF48 res_high_po_0p35 L=105 each (4.9 Mohm in all): R_F from VM to X, so x's
DC sits at the replica's trip whatever the ring's duty; R_F*(C0+C_X+x's gates)
>= 1.5 us at ff_hot (resistors and MIM low); straight units the layout folds} 400 -230 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 210 0 0 0 {name=l4 lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -300 0 0 {name=CM model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l9 lab=VSS}
T {CM MIM 7x7 um (0.10 pF): holds VM, the bias that R_F carries to x;
puts the replica loop's unity gain at tens of MHz, far under its
parasitic poles} 330 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l5 lab=VM}
C {devices/lab_pin.sym} 340 390 0 0 {name=l6 lab=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -60 0 0 {name=RF1
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -60 3 0 {name=lr1 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -60 2 1 {name=RF2
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -60 3 0 {name=lr2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -60 0 0 {name=RF3
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -60 3 0 {name=lr3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -60 2 1 {name=RF4
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -60 3 0 {name=lr4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -60 0 0 {name=RF5
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -60 3 0 {name=lr5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -60 2 1 {name=RF6
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -60 3 0 {name=lr6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -60 0 0 {name=RF7
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -60 3 0 {name=lr7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -60 2 1 {name=RF8
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -60 3 0 {name=lr8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -60 0 0 {name=RF9
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -60 3 0 {name=lr9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -60 2 1 {name=RF10
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -60 3 0 {name=lr10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -60 0 0 {name=RF11
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -60 3 0 {name=lr11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -60 2 1 {name=RF12
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -60 3 0 {name=lr12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 100 0 0 {name=RF13
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 100 3 0 {name=lr13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 100 2 1 {name=RF14
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 100 3 0 {name=lr14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 100 0 0 {name=RF15
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 100 3 0 {name=lr15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 100 2 1 {name=RF16
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 100 3 0 {name=lr16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 100 0 0 {name=RF17
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 100 3 0 {name=lr17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 100 2 1 {name=RF18
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 100 3 0 {name=lr18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 100 0 0 {name=RF19
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 100 3 0 {name=lr19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 100 2 1 {name=RF20
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 100 3 0 {name=lr20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 100 0 0 {name=RF21
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 100 3 0 {name=lr21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 100 2 1 {name=RF22
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 100 3 0 {name=lr22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 100 0 0 {name=RF23
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 100 3 0 {name=lr23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 100 2 1 {name=RF24
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 100 3 0 {name=lr24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 260 0 0 {name=RF25
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 260 3 0 {name=lr25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 260 2 1 {name=RF26
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 260 3 0 {name=lr26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 260 0 0 {name=RF27
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 260 3 0 {name=lr27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 260 2 1 {name=RF28
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 260 3 0 {name=lr28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 260 0 0 {name=RF29
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 260 3 0 {name=lr29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 260 2 1 {name=RF30
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 260 3 0 {name=lr30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 260 0 0 {name=RF31
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 260 3 0 {name=lr31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 260 2 1 {name=RF32
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 260 3 0 {name=lr32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 260 0 0 {name=RF33
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 260 3 0 {name=lr33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 260 2 1 {name=RF34
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 260 3 0 {name=lr34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 260 0 0 {name=RF35
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 260 3 0 {name=lr35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 260 2 1 {name=RF36
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 260 3 0 {name=lr36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 420 0 0 {name=RF37
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 420 3 0 {name=lr37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 420 2 1 {name=RF38
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 420 3 0 {name=lr38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 420 0 0 {name=RF39
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 420 3 0 {name=lr39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 420 2 1 {name=RF40
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 420 3 0 {name=lr40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 420 0 0 {name=RF41
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 420 3 0 {name=lr41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 420 2 1 {name=RF42
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 420 3 0 {name=lr42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 420 0 0 {name=RF43
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 420 3 0 {name=lr43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 420 2 1 {name=RF44
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 420 3 0 {name=lr44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 420 0 0 {name=RF45
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 420 3 0 {name=lr45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 420 2 1 {name=RF46
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 420 3 0 {name=lr46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 420 0 0 {name=RF47
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 420 3 0 {name=lr47 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 420 2 1 {name=RF48
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 420 3 0 {name=lr48 lab=VSS}
N 40 -220 160 -220 {}
N 160 -220 160 -110 {}
N 40 240 160 240 {}
N 160 110 160 240 {}
N 40 0 120 0 {}
N 120 -80 120 0 {}
N 120 0 120 80 {}
N 160 -50 160 0 {}
N 160 0 160 50 {}
N 160 0 260 0 {}
N 260 0 260 90 {}
N 260 150 260 300 {}
N 260 300 300 300 {}
N 260 300 260 310 {}
N 340 -90 400 -90 {}
N 260 -330 260 -360 {}
N 260 -360 300 -360 {}
N 300 -360 300 -300 {}
N 340 390 400 390 {}
N 400 -30 460 -30 {}
N 460 -90 520 -90 {}
N 520 -30 580 -30 {}
N 580 -90 640 -90 {}
N 640 -30 700 -30 {}
N 700 -90 760 -90 {}
N 760 -30 820 -30 {}
N 820 -90 880 -90 {}
N 880 -30 940 -30 {}
N 940 -90 1000 -90 {}
N 1000 -30 1060 -30 {}
N 1060 -90 1090 -90 {}
N 1090 -90 1090 70 {}
N 1090 70 1060 70 {}
N 1060 130 1000 130 {}
N 1000 70 940 70 {}
N 940 130 880 130 {}
N 880 70 820 70 {}
N 820 130 760 130 {}
N 760 70 700 70 {}
N 700 130 640 130 {}
N 640 70 580 70 {}
N 580 130 520 130 {}
N 520 70 460 70 {}
N 460 130 400 130 {}
N 400 70 370 70 {}
N 370 70 370 230 {}
N 370 230 400 230 {}
N 400 290 460 290 {}
N 460 230 520 230 {}
N 520 290 580 290 {}
N 580 230 640 230 {}
N 640 290 700 290 {}
N 700 230 760 230 {}
N 760 290 820 290 {}
N 820 230 880 230 {}
N 880 290 940 290 {}
N 940 230 1000 230 {}
N 1000 290 1060 290 {}
N 1060 230 1090 230 {}
N 1090 230 1090 390 {}
N 1090 390 1060 390 {}
N 1060 450 1000 450 {}
N 1000 390 940 390 {}
N 940 450 880 450 {}
N 880 390 820 390 {}
N 820 450 760 450 {}
N 760 390 700 390 {}
N 700 450 640 450 {}
N 640 390 580 390 {}
N 580 450 520 450 {}
N 520 390 460 390 {}
N 460 450 400 450 {}
