v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Towlo negative-gm core} -560 -420 0 0 0.5 0.5 {}
T {Each pair is split in halves (a, b) for the common-centroid ABBA row; separate instances keep separate mismatch draws.} -560 -370 0 0 0.22 0.22 {}
C {devices/iopin.sym} -520 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -240 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -520 -210 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=TAIL}
C {devices/ipin.sym} -520 -150 0 0 {name=p6 lab=KICK}

T {PMOS pair: pfet_01v8_lvt at L = 0.35, the shortest length that has a model.
Its threshold at ss, -40 C is 0.60 V against 0.93 V for pfet_01v8 at L = 0.15,
which frees the headroom that the tail needs at 1.62 V. 2 x 96 um per side
sets the start-up loop gain at 2.4 at ss_hot, code 7, the weakest corner.} -300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -160 0 0 {name=MP1A L=0.35 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l2 lab=TN}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l3 lab=TP}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -160 0 0 {name=MP1B L=0.35 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -190 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l6 lab=TN}
C {devices/lab_pin.sym} -20 -130 0 1 {name=l7 lab=TP}
C {devices/lab_pin.sym} -20 -160 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -160 0 0 {name=MP2A L=0.35 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l10 lab=TP}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l11 lab=TN}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -160 0 0 {name=MP2B L=0.35 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l14 lab=TP}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l15 lab=TN}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l16 lab=VDD}

T {NMOS pair: nfet_01v8_lvt at L = 0.15, low Vt for headroom at 1.62 V.
W = 2 x 128 um per side runs near 7 uA/um at 1.7 mA, close to weak inversion,
for the most gm per current at ss_hot, where the tank loss is highest.} -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 120 0 0 {name=MN1A L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 1 {name=l17 lab=TP}
C {devices/lab_pin.sym} -220 120 0 0 {name=l18 lab=TN}
C {devices/lab_pin.sym} -180 150 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -180 120 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 120 0 0 {name=MN1B L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 90 0 1 {name=l21 lab=TP}
C {devices/lab_pin.sym} -60 120 0 0 {name=l22 lab=TN}
C {devices/lab_pin.sym} -20 150 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} -20 120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 120 0 0 {name=MN2A L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 1 {name=l25 lab=TN}
C {devices/lab_pin.sym} 100 120 0 0 {name=l26 lab=TP}
C {devices/lab_pin.sym} 140 150 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 140 120 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 120 0 0 {name=MN2B L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 1 {name=l29 lab=TN}
C {devices/lab_pin.sym} 260 120 0 0 {name=l30 lab=TP}
C {devices/lab_pin.sym} 300 150 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 300 120 0 1 {name=l32 lab=VSS}

T {Kick MIM, 15 fF on TP alone: the designed asymmetry that starts the tank.
With KICK low it loads only TP, so the common-mode step at the enable edge
leaves a differential seed of a few tenths of a millivolt within 1 ns of EN.
KICK rises about 15 ns after EN, when the tank already runs, and does not
start it.} 420 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -60 0 0 {name=CK model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l33 lab=KICK}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l34 lab=TP}
