v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: IN (ring node A) -> inverter 0 -> C_0 -> x; inverter 1 (x -> y) self-biased at its trip V_M by R_F from y to x;} -200 -520 0 0 0.3 0.3 {}
T {inverter 2 (trip skewed above V_M) and inverter 3 restore y to OUT, which rises a few ns after IN rises.} -200 -490 0 0 0.3 0.3 {}
T {Inverter 0 keeps R_F's current (about 1 uA) out of the ring node; a parked y (= V_M) gives OUT firmly low; the drift of y after} -200 -460 0 0 0.3 0.3 {}
T {a stop crosses inverter 2's trip only from above, so it can only make OUT fall, never add a counted rising edge.} -200 -430 0 0 0.3 0.3 {}
T {Figures: benches/buffer.sp; sizes and the runs behind them: docs/notes/buffer.md.} -200 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=OUT}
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
C {devices/lab_pin.sym} 500 -120 0 1 {name=l10 lab=x}
T {C0 MIM 34x34 um (2.33 pF): R_F*C_0 = 2.5 us tt, 1.7 us ff_hot (>= 1.5 us); bottom plate (metal3) on x, where its substrate capacitance costs ~1 % of swing} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -150 0 0 {name=RF1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l11 lab=y}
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
C {devices/lab_pin.sym} 2040 -120 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l34 lab=VSS}
T {RF1..RF8 res_high_po_0p35 L=150 each (1.2 Mohm in all, ~1 kohm/um): R_F from y to x in straight units the layout folds; with C_0 gives R_F*C_0 >= 1.5 us} 1200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 290 0 0 {name=MP1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 290 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 lab=VDD}
T {MP1 W/L=1/2 lvt: lifts V_M to 0.83-0.97 V (0.65 V with pfet_01v8), so a parked y sits >= 0.3 V under inverter 2's trip; L=2 limits the crowbar} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 410 0 0 {name=MN1
W=0.42
L=2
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
C {devices/lab_pin.sym} -20 410 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 20 380 0 1 {name=l40 lab=y}
C {devices/lab_pin.sym} 20 440 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 410 0 1 {name=l42 lab=VSS}
T {MN1 W/L=0.42/2: long and narrow: parked at its trip inverter 1 draws 1.3-4.7 uA over the corners, yet swings y rail to rail at 60 MHz, ss_cold} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 290 0 0 {name=MP2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 290 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l45 lab=z}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l46 lab=VDD}
T {MP2 W/L=1/0.35 lvt: strong pull-up against the weak MN2 puts inverter 2's trip at 1.16-1.54 V, >= 0.3 V above V_M: parked y holds z high, OUT low} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 410 0 0 {name=MN2
W=0.42
L=8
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
C {devices/lab_pin.sym} 980 410 0 0 {name=l47 lab=y}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l48 lab=z}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l50 lab=VSS}
T {MN2 W/L=0.42/8: weak pull-down, about 0.3-1 uA at a parked y; at full swing it still pulls z down (OUT's counted rise) in under 1 ns} 1060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 290 0 0 {name=MP3
W=1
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
C {devices/lab_pin.sym} 1980 290 0 0 {name=l51 lab=z}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l54 lab=VDD}
T {MP3 W/L=1/0.15: output inverter, rail to rail into the counter's input (a few fF) in well under 1 ns} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 410 0 0 {name=MN3
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1980 410 0 0 {name=l55 lab=z}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l56 lab=OUT}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l58 lab=VSS}
T {MN3 W/L=0.42/0.15: minimum size; z is a full-swing node, so no crowbar when parked} 2060 450 0 0 0.2 0.2 {}
