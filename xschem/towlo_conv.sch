v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0_c0 lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l0_c1 lab=X}
T {about 140 fF, four times the gain stage's input, so X keeps 80 % of the latch swing} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l1_P lab=A}
C {devices/lab_pin.sym} 520 30 0 0 {name=l1_M lab=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l1_B lab=VSS}
T {about 200 kOhm. The low-Vt stage gains about 35 at ss, -40 C, so the loop needs a low
crossing: near 180 MHz here, with 60 degrees of margin at ss, -40 C, res low, against 52 degrees
with 100 kOhm and 39 with 31 kOhm. The bias settles within 40 ns of EN} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l2_D lab=NN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2_G lab=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l2_B lab=VSS}
T {Low-Vt gain stage. At ss and -40 C a standard-Vt pair has about 0.2 V of overdrive at mid-rail
and gained only 1.3 at 1.5 GHz; low Vt on both devices gives A nearly rail to rail there.} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l3_D lab=A}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l3_G lab=EN}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l3_S lab=NN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3_B lab=VSS}
T {EN switch on the drain side, 1.5 times M1} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=M3 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l4_S lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l4_G lab=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l4_D lab=A}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l4_B lab=VDD}
T {low Vt needs L = 0.35, twice the NMOS for a trip point near mid-rail} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5_S lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5_G lab=EN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l5_D lab=A}
C {devices/lab_pin.sym} 220 300 0 0 {name=l5_B lab=VDD}
T {minimum, holds A high while disabled} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l6_D lab=B}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6_G lab=A}
C {devices/lab_pin.sym} 540 330 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l6_B lab=VSS}
T {Skewed stage. With no EN switch and the NMOS wider than the PMOS, its trip point lies well
below the rest level of A, so a static latch leaves B low (0.1 V at ss_cold) and the TSPC clock high.
The skew costs little because A swings nearly rail to rail when the latches run.} 480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=M6 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l7_S lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l7_G lab=A}
C {devices/lab_pin.sym} 860 330 0 0 {name=l7_D lab=B}
C {devices/lab_pin.sym} 860 300 0 0 {name=l7_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l8_D lab=OUT}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l8_G lab=B}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l8_B lab=VSS}
T {drives the first TSPC clock, about 15 fF, in 60 ps at ss_cold} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l9_S lab=VDD}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l9_G lab=B}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l9_D lab=OUT}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l9_B lab=VDD}
T {CML to CMOS converter} -400 -120 0 0 0.25 0.25 {}
