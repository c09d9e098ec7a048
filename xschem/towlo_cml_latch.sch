v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CKP}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CKN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=DP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=DN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=QP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0_P lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l0_M lab=QP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l0_B lab=VSS}
T {about 1 kOhm, 0.5 mA gives 0.5 V single-ended swing} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l1_P lab=VDD}
C {devices/lab_pin.sym} 520 30 0 0 {name=l1_M lab=QN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l1_B lab=VSS}
T {about 1 kOhm, 0.5 mA gives 0.5 V single-ended swing} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l2_D lab=QN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2_G lab=DP}
C {devices/lab_pin.sym} 860 30 0 0 {name=l2_S lab=NT}
C {devices/lab_pin.sym} 860 0 0 0 {name=l2_B lab=VSS}
T {steers the full tail with 0.25 V input} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l3_D lab=QP}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l3_G lab=DN}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l3_S lab=NT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3_B lab=VSS}
T {steers the full tail with 0.25 V input} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M3 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l4_D lab=QN}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l4_G lab=QP}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l4_S lab=NH}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l4_B lab=VSS}
T {wide for gm R near 3, so the hold state regenerates} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5_D lab=QP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5_G lab=QN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l5_S lab=NH}
C {devices/lab_pin.sym} 220 300 0 0 {name=l5_B lab=VSS}
T {wide for gm R near 3, so the hold state regenerates} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l6_D lab=NT}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6_G lab=CKP}
C {devices/lab_pin.sym} 540 330 0 0 {name=l6_S lab=NS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l6_B lab=VSS}
T {low Vt so the tail keeps headroom where the clocks cross, an eighth of M6} 480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=M6 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l7_D lab=NH}
C {devices/lab_pin.sym} 820 300 0 0 {name=l7_G lab=CKN}
C {devices/lab_pin.sym} 860 330 0 0 {name=l7_S lab=NS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l7_B lab=VSS}
T {eight times M5, so the hold pair takes most of the tail at mid-rail clocks} 800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M7 L=0.5 W=58.8 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l8_D lab=NS}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l8_G lab=NB}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l8_B lab=VSS}
T {16.8 um per 100 uA at L = 0.5 um, 0.35 mA clocked} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=M8 L=0.5 W=25.2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l9_D lab=NH}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l9_G lab=NB}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l9_B lab=VSS}
T {0.15 mA always in the hold pair, so the latch stays bistable when the clocks rest at mid-rail.
With 0.1 mA the pair rang near 100 MHz at ss, -40 C and res low: the clocks rest at 0.72 V there,
the tail drops into triode and the hold swing was only 0.13 V differential.} 1440 350 0 0 0.2 0.2 {}
T {Current-mode latch} -400 -120 0 0 0.25 0.25 {}
