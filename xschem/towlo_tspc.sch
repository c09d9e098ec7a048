v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_S lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l0_G lab=QB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_D lab=S1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=VDD}
T {input stage, twice minimum: at ss_cold the minimum stage swung only 0.8 to 1.7 V at 1.3 GHz} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l1_S lab=S1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l1_G lab=CK}
C {devices/lab_pin.sym} 540 30 0 0 {name=l1_D lab=X}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1_B lab=VDD}
T {input stage, twice minimum: at ss_cold the minimum stage swung only 0.8 to 1.7 V at 1.3 GHz} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l2_D lab=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2_G lab=QB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l2_B lab=VSS}
T {input stage, twice minimum: at ss_cold the minimum stage swung only 0.8 to 1.7 V at 1.3 GHz} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l3_S lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l3_G lab=CK}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l3_D lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3_B lab=VDD}
T {precharge stage, sized with the input stage} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l4_D lab=Y}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l4_G lab=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l4_S lab=S2}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l4_B lab=VSS}
T {precharge stage, sized with the input stage} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5_D lab=S2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5_G lab=CK}
C {devices/lab_pin.sym} 220 330 0 0 {name=l5_S lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l5_B lab=VSS}
T {precharge stage, sized with the input stage} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l6_S lab=VDD}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6_G lab=Y}
C {devices/lab_pin.sym} 540 330 0 0 {name=l6_D lab=QB}
C {devices/lab_pin.sym} 540 300 0 0 {name=l6_B lab=VDD}
T {output stage, sized with the input stage} 480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l7_D lab=QB}
C {devices/lab_pin.sym} 820 300 0 0 {name=l7_G lab=Y}
C {devices/lab_pin.sym} 860 330 0 0 {name=l7_S lab=S3}
C {devices/lab_pin.sym} 860 300 0 0 {name=l7_B lab=VSS}
T {output stage, sized with the input stage} 800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l8_D lab=S3}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l8_G lab=CK}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l8_B lab=VSS}
T {output stage, sized with the input stage} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l9_S lab=VDD}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l9_G lab=QB}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l9_D lab=Q}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l9_B lab=VDD}
T {drives the next clock or the CLKDIV pin with 100 fF} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l10_D lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l10_G lab=QB}
C {devices/lab_pin.sym} 220 630 0 0 {name=l10_S lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l10_B lab=VSS}
T {drives the next clock or the CLKDIV pin with 100 fF} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l11_D lab=X}
C {devices/lab_pin.sym} 500 600 0 0 {name=l11_G lab=ENB}
C {devices/lab_pin.sym} 540 630 0 0 {name=l11_S lab=VSS}
C {devices/lab_pin.sym} 540 600 0 0 {name=l11_B lab=VSS}
T {reset, holds X low while disabled} 480 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l12_S lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l12_G lab=EN}
C {devices/lab_pin.sym} 860 630 0 0 {name=l12_D lab=Y}
C {devices/lab_pin.sym} 860 600 0 0 {name=l12_B lab=VDD}
T {reset, holds Y high so QB is low and Q high} 800 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l13_D lab=ENB}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l13_G lab=EN}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l13_B lab=VSS}
T {minimum, local EN inverter} 1120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l14_S lab=VDD}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l14_G lab=EN}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l14_D lab=ENB}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l14_B lab=VDD}
T {minimum, local EN inverter} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M16 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l15_D lab=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l15_G lab=CK}
C {devices/lab_pin.sym} 220 930 0 0 {name=l15_S lab=VSS}
C {devices/lab_pin.sym} 220 900 0 0 {name=l15_B lab=VSS}
T {L = 2 um, holds X low while CK rests high; slow enough that Y still discharges at the rising edge (L = 1 um failed at 1.4 GHz)} 160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=M17 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l16_S lab=VDD}
C {devices/lab_pin.sym} 500 900 0 0 {name=l16_G lab=QB}
C {devices/lab_pin.sym} 540 930 0 0 {name=l16_D lab=Y}
C {devices/lab_pin.sym} 540 900 0 0 {name=l16_B lab=VDD}
T {L = 2 um keeper, holds Y high while CK rests high and QB is low, so leakage cannot ring the loop} 480 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l17_D lab=Y}
C {devices/lab_pin.sym} 820 900 0 0 {name=l17_G lab=QB}
C {devices/lab_pin.sym} 860 930 0 0 {name=l17_S lab=S2}
C {devices/lab_pin.sym} 860 900 0 0 {name=l17_B lab=VSS}
T {L = 2 um keeper through M6, holds Y low while CK rests high and QB is high} 800 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 900 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 870 0 0 {name=l18_S lab=VDD}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l18_G lab=Q}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l18_D lab=QB}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l18_B lab=VDD}
T {L = 2 um keeper from Q, holds QB while CK rests low} 1120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=M20 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l19_D lab=QB}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l19_G lab=Q}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l19_S lab=VSS}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l19_B lab=VSS}
T {L = 2 um keeper from Q, holds QB while CK rests low} 1440 950 0 0 0.2 0.2 {}
T {TSPC divide-by-2} -400 -120 0 0 0.25 0.25 {}
