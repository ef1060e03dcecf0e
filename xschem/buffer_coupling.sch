v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_coupling: input inverter IN -> in_n, C_0 from in_n to X, R_F from Y to X (buffer_inverters closes the loop).} -200 -430 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=X}
C {devices/iopin.sym} -200 -260 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=MP0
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
C {devices/lab_pin.sym} -20 -210 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l4 lab=VDD}
T {MP0 W/L=1/0.3: with MN0 sets inverter 0's trip at 0.71-0.79 V, inside the ring's 0.25 V-to-VDD swing; short enough to swing in_n fully at 60 MHz, ss_cold} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=MN0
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
C {devices/lab_pin.sym} -20 -90 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l8 lab=VSS}
T {MN0 W/L=0.5/0.3: inverter 0's gates are IN's only load (3 fF); C_0 straight on IN fed R_F's ~1 uA into the ring node (bow 1.6 -> 2.3 % tt)} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C0 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l9 lab=in_n}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l10 lab=X}
T {C0 MIM 34x34 um (2.33 pF): R_F*C_0 = 2.5 us tt, 1.7 us ff_hot (>= 1.5 us); bottom plate (metal3) on x, where its substrate capacitance costs ~1 % of swing} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -150 0 0 {name=RF1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l12 lab=rf1}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -150 0 0 {name=RF2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l14 lab=rf1}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l15 lab=rf2}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -150 0 0 {name=RF3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l17 lab=rf2}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l18 lab=rf3}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -150 0 0 {name=RF4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l20 lab=rf3}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l21 lab=rf4}
C {devices/lab_pin.sym} 1540 -150 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 -150 0 0 {name=RF5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l23 lab=rf4}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l24 lab=rf5}
C {devices/lab_pin.sym} 1660 -150 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -150 0 0 {name=RF6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=l26 lab=rf5}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l27 lab=rf6}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -150 0 0 {name=RF7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l29 lab=rf6}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l30 lab=rf7}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2040 -150 0 0 {name=RF8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 -180 0 1 {name=l32 lab=rf7}
C {devices/lab_pin.sym} 2040 -120 0 1 {name=l33 lab=X}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l34 lab=VSS}
T {RF1..RF8 res_high_po_0p35 L=150 each (1.2 Mohm in all, ~1 kohm/um): R_F from y to x in straight units the layout folds; with C_0 gives R_F*C_0 >= 1.5 us} 1200 -100 0 0 0.2 0.2 {}
