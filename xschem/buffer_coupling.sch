v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_coupling: input inverter IN -> in_n, C_0 from in_n to X, R_F from Y to X
(buffer_inverters closes the loop).} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -220 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 240 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 0 0 1 {name=p3 lab=IN}
C {devices/iopin.sym} 1000 180 0 0 {name=p4 lab=X}
C {devices/iopin.sym} 1000 -180 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 140 -80 0 0 {name=MP0
W=1
L=0.3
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
T {MP0 W/L=1/0.3: with MN0 sets inverter 0's trip
at 0.71-0.79 V, inside the ring's 0.25 V-to-VDD
swing; short enough to swing in_n fully at
60 MHz, ss_cold} 0 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 80 0 0 {name=MN0
W=0.5
L=0.3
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
T {MN0 W/L=0.5/0.3: inverter 0's gates are IN's
only load (3 fF); C_0 straight on IN fed R_F's
~1 uA into the ring node (bow 1.6 -> 2.3 % tt)} 0 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 120 0 0 {name=C0 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
T {C0 MIM 34x34 um (2.33 pF): R_F*C_0 = 2.5 us tt, 1.7 us ff_hot (>= 1.5 us);
bottom plate (metal3) on x, where its substrate capacitance costs ~1 % of swing} 330 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -100 0 0 {name=RF1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -100 3 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -100 2 1 {name=RF2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 730 -100 3 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -100 0 0 {name=RF3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -100 3 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 -100 2 1 {name=RF4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 -100 3 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 60 2 1 {name=RF5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 60 3 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 60 0 0 {name=RF6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 60 3 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 60 2 1 {name=RF7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 730 60 3 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 60 0 0 {name=RF8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 60 3 0 {name=l10 lab=VSS}
T {RF1..RF8 res_high_po_0p35 L=150 each (1.2 Mohm in all, ~1 kohm/um): R_F from y
to x in straight units the layout folds; with C_0 gives R_F*C_0 >= 1.5 us} 400 -300 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 210 0 0 0 {name=l11 lab=in_n}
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
N 260 150 260 180 {}
N 260 180 920 180 {}
N 920 180 1000 180 {}
N 920 90 920 180 {}
N 920 -130 920 -180 {}
N 920 -180 1000 -180 {}
N 920 -70 920 -50 {}
N 920 -50 750 -50 {}
N 750 -50 750 -70 {}
N 750 -130 750 -150 {}
N 750 -150 580 -150 {}
N 580 -150 580 -130 {}
N 580 -70 580 -50 {}
N 580 -50 410 -50 {}
N 410 -50 410 -70 {}
N 410 -130 410 -160 {}
N 410 -160 330 -160 {}
N 330 -160 330 130 {}
N 330 130 410 130 {}
N 410 130 410 90 {}
N 410 30 410 10 {}
N 410 10 580 10 {}
N 580 10 580 30 {}
N 580 90 580 110 {}
N 580 110 750 110 {}
N 750 110 750 90 {}
N 750 30 750 10 {}
N 750 10 920 10 {}
N 920 10 920 30 {}
