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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0_c0 lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l0_c1 lab=X}
T {about 300 fF, seven times the inverter input, so the tank swing reaches X with little loss} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l1_P lab=A}
C {devices/lab_pin.sym} 520 30 0 0 {name=l1_M lab=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l1_B lab=VSS}
T {about 31 kOhm, loop crossing near 180 MHz and bias settled within 10 ns} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l2_D lab=NN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2_G lab=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l2_B lab=VSS}
T {4 um low Vt, same gate area as standard Vt. At ss and -40 C the standard device left about 0.2 V
of overdrive at the trip point, and a 0.3 V tank gave clocks of only 0.3 to 0.85 V.} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l3_D lab=A}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l3_G lab=EN}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l3_S lab=NN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3_B lab=VSS}
T {EN switch on the drain side, wide so it adds little series resistance} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l4_S lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l4_G lab=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l4_D lab=A}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l4_B lab=VDD}
T {twice the NMOS puts the trip point near 0.85 V} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5_S lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5_G lab=EN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l5_D lab=A}
C {devices/lab_pin.sym} 220 300 0 0 {name=l5_B lab=VDD}
T {minimum, holds A high and so OUT low while disabled} 160 350 0 0 0.2 0.2 {}
T {Tank clock buffer} -400 -120 0 0 0.25 0.25 {}
T {Output inverter: restores the rails for the latch clocks, about 90 fF with the pin.
Its trip point must sit at the rest level of A, or the clocks rest near a rail: with a
4 um NMOS they rested at 0.56 V at ss, -40 C, the latches' clocked tail starved, and at
3.0 GHz a 0.4 V tank gave clocks of only 0.19 to 0.66 V and the divider stopped.} 480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=M5 L=0.15 W=2.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {low Vt like M1, a third of the PMOS because M1 has the EN switch in series,
so the clocks rest near mid-rail (0.94 V at ss_cold, 1.23 V at ff_hot). Widening
the stage instead would raise the power-down leakage of M6.} 800 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 570 0 0 {name=l6_D lab=OUT}
C {devices/lab_pin.sym} 820 600 0 0 {name=l6_G lab=A}
C {devices/lab_pin.sym} 860 630 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 860 600 0 0 {name=l6_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l7_S lab=VDD}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l7_G lab=A}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l7_D lab=OUT}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l7_B lab=VDD}
