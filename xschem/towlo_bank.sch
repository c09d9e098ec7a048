v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Towlo 3-bit switched MIM bank} -560 -520 0 0 0.5 0.5 {}
T {Written by xschem/gen_bank.py; edit the script, not this file.} -560 -470 0 0 0.22 0.22 {}
C {devices/iopin.sym} -520 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -340 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -520 -310 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -520 -280 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -520 -250 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} -520 -220 0 0 {name=p7 lab=CODE2}
T {Bit drivers: GB is the switch's bias (VDD when off), G its gate. Static, so minimum size.} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -330 0 0 {name=MB0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -360 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l2 lab=GB0}
C {devices/lab_pin.sym} -320 -330 0 0 {name=l3 lab=CODE0}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MB0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l5 lab=GB0}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l7 lab=CODE0}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -330 0 0 {name=MG0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -360 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l10 lab=G0}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l11 lab=GB0}
C {devices/lab_pin.sym} -140 -330 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 -250 0 0 {name=MG0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -280 0 0 {name=l13 lab=G0}
C {devices/lab_pin.sym} -140 -220 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l15 lab=GB0}
C {devices/lab_pin.sym} -140 -250 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 -330 0 0 {name=MB1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -360 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l18 lab=GB1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l19 lab=CODE1}
C {devices/lab_pin.sym} 40 -330 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 20 -250 0 0 {name=MB1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l21 lab=GB1}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l23 lab=CODE1}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -330 0 0 {name=MG1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l26 lab=G1}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l27 lab=GB1}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -250 0 0 {name=MG1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l29 lab=G1}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 140 -250 0 0 {name=l31 lab=GB1}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 -330 0 0 {name=MB2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l34 lab=GB2}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l35 lab=CODE2}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 -250 0 0 {name=MB2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l37 lab=GB2}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l39 lab=CODE2}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -330 0 0 {name=MG2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l42 lab=G2}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l43 lab=GB2}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -250 0 0 {name=MG2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l45 lab=G2}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l47 lab=GB2}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l48 lab=VSS}
T {Unit cell: 12.0 um MIM on each side of a 32.0 um nfet_01v8 switch (about 15 ohm on, Q near 35); bias resistors 20.0 um of res_high_po.} -300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CA0 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l49 lab=TP}
C {devices/lab_pin.sym} -300 30 0 0 {name=l50 lab=A0}
C {sky130_fd_pr/nfet_01v8.sym} -240 100 0 0 {name=MS0 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 70 0 0 {name=l51 lab=A0}
C {devices/lab_pin.sym} -220 130 0 0 {name=l52 lab=B0}
C {devices/lab_pin.sym} -260 100 0 0 {name=l53 lab=G0}
C {devices/lab_pin.sym} -220 100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=CB0 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 0 {name=l55 lab=B0}
C {devices/lab_pin.sym} -300 230 0 0 {name=l56 lab=TN}
C {sky130_fd_pr/res_high_po.sym} -140 40 0 0 {name=RA0 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 10 0 0 {name=l57 lab=A0}
C {devices/lab_pin.sym} -140 70 0 0 {name=l58 lab=GB0}
C {devices/lab_pin.sym} -160 40 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 160 0 0 {name=RB0 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 130 0 0 {name=l60 lab=B0}
C {devices/lab_pin.sym} -140 190 0 0 {name=l61 lab=GB0}
C {devices/lab_pin.sym} -160 160 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 0 0 0 {name=CA1 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l63 lab=TP}
C {devices/lab_pin.sym} -40 30 0 0 {name=l64 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 20 100 0 0 {name=MS1 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 70 0 0 {name=l65 lab=A1}
C {devices/lab_pin.sym} 40 130 0 0 {name=l66 lab=B1}
C {devices/lab_pin.sym} 0 100 0 0 {name=l67 lab=G1}
C {devices/lab_pin.sym} 40 100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 200 0 0 {name=CB1 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 170 0 0 {name=l69 lab=B1}
C {devices/lab_pin.sym} -40 230 0 0 {name=l70 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 120 40 0 0 {name=RA1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 10 0 0 {name=l71 lab=A1}
C {devices/lab_pin.sym} 120 70 0 0 {name=l72 lab=GB1}
C {devices/lab_pin.sym} 100 40 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 160 0 0 {name=RB1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 130 0 0 {name=l74 lab=B1}
C {devices/lab_pin.sym} 120 190 0 0 {name=l75 lab=GB1}
C {devices/lab_pin.sym} 100 160 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=CA2 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l77 lab=TP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l78 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MS2 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l79 lab=A2}
C {devices/lab_pin.sym} 300 130 0 0 {name=l80 lab=B2}
C {devices/lab_pin.sym} 260 100 0 0 {name=l81 lab=G1}
C {devices/lab_pin.sym} 300 100 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 200 0 0 {name=CB2 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l83 lab=B2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l84 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 380 40 0 0 {name=RA2 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 10 0 0 {name=l85 lab=A2}
C {devices/lab_pin.sym} 380 70 0 0 {name=l86 lab=GB1}
C {devices/lab_pin.sym} 360 40 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 160 0 0 {name=RB2 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 130 0 0 {name=l88 lab=B2}
C {devices/lab_pin.sym} 380 190 0 0 {name=l89 lab=GB1}
C {devices/lab_pin.sym} 360 160 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CA3 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l91 lab=TP}
C {devices/lab_pin.sym} 480 30 0 0 {name=l92 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MS3 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 0 {name=l93 lab=A3}
C {devices/lab_pin.sym} 560 130 0 0 {name=l94 lab=B3}
C {devices/lab_pin.sym} 520 100 0 0 {name=l95 lab=G2}
C {devices/lab_pin.sym} 560 100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=CB3 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l97 lab=B3}
C {devices/lab_pin.sym} 480 230 0 0 {name=l98 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 640 40 0 0 {name=RA3 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 10 0 0 {name=l99 lab=A3}
C {devices/lab_pin.sym} 640 70 0 0 {name=l100 lab=GB2}
C {devices/lab_pin.sym} 620 40 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 160 0 0 {name=RB3 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 130 0 0 {name=l102 lab=B3}
C {devices/lab_pin.sym} 640 190 0 0 {name=l103 lab=GB2}
C {devices/lab_pin.sym} 620 160 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 0 0 0 {name=CA4 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l105 lab=TP}
C {devices/lab_pin.sym} 740 30 0 0 {name=l106 lab=A4}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MS4 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l107 lab=A4}
C {devices/lab_pin.sym} 820 130 0 0 {name=l108 lab=B4}
C {devices/lab_pin.sym} 780 100 0 0 {name=l109 lab=G2}
C {devices/lab_pin.sym} 820 100 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 200 0 0 {name=CB4 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l111 lab=B4}
C {devices/lab_pin.sym} 740 230 0 0 {name=l112 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 900 40 0 0 {name=RA4 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 10 0 0 {name=l113 lab=A4}
C {devices/lab_pin.sym} 900 70 0 0 {name=l114 lab=GB2}
C {devices/lab_pin.sym} 880 40 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 160 0 0 {name=RB4 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 130 0 0 {name=l116 lab=B4}
C {devices/lab_pin.sym} 900 190 0 0 {name=l117 lab=GB2}
C {devices/lab_pin.sym} 880 160 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CA5 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l119 lab=TP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l120 lab=A5}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MS5 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l121 lab=A5}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l122 lab=B5}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l123 lab=G2}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CB5 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l125 lab=B5}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l126 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 1160 40 0 0 {name=RA5 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 10 0 0 {name=l127 lab=A5}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l128 lab=GB2}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 160 0 0 {name=RB5 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l130 lab=B5}
C {devices/lab_pin.sym} 1160 190 0 0 {name=l131 lab=GB2}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CA6 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l133 lab=TP}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l134 lab=A6}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=MS6 L=0.15 W=32.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l135 lab=A6}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l136 lab=B6}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l137 lab=G2}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=CB6 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l139 lab=B6}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l140 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 1420 40 0 0 {name=RA6 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l141 lab=A6}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l142 lab=GB2}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 160 0 0 {name=RB6 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l144 lab=B6}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l145 lab=GB2}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l146 lab=VSS}
T {Fixed MIM across the tank, 23.4 um square: brings code 0 to 2.62 GHz at tt with the coil, core and load capacitance.} -300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 440 0 0 {name=CFIX model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 410 0 0 {name=l147 lab=TP}
C {devices/lab_pin.sym} -300 470 0 0 {name=l148 lab=TN}
