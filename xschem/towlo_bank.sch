v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Towlo 3-bit switched MIM bank} -560 -720 0 0 0.5 0.5 {}
T {Written by xschem/gen_bank.py; edit the script, not this file.} -560 -670 0 0 0.22 0.22 {}
C {devices/iopin.sym} -520 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -540 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -520 -510 0 0 {name=p4 lab=TP}
C {devices/iopin.sym} -520 -480 0 0 {name=p5 lab=TN}
C {devices/ipin.sym} -520 -450 0 0 {name=p6 lab=CODE0}
C {devices/ipin.sym} -520 -420 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} -520 -390 0 0 {name=p8 lab=CODE2}
T {Thermometer decoder: unit u is on when the code exceeds u. A step therefore only adds
or only removes units, and the frequency moves one way. Static, W minimum, L 0.5 um.
G is the switch's gate. GB biases the switch's ends: VL when on, the tank's common
mode (tap CM) when off, so an off switch never sees the supply plus the swing.} -300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -480 0 0 {name=MD0N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -510 0 0 {name=l1 lab=X0}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -320 -480 0 0 {name=l3 lab=CODE0}
C {devices/lab_pin.sym} -280 -480 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=MD0P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -590 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l6 lab=XP0_0}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l7 lab=CODE0}
C {devices/lab_pin.sym} -280 -560 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -220 -480 0 0 {name=MD0N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -510 0 0 {name=l9 lab=X0}
C {devices/lab_pin.sym} -200 -450 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -240 -480 0 0 {name=l11 lab=CODE1}
C {devices/lab_pin.sym} -200 -480 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -220 -560 0 0 {name=MD0P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -590 0 0 {name=l13 lab=XP0_0}
C {devices/lab_pin.sym} -200 -530 0 0 {name=l14 lab=XP0_1}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l15 lab=CODE1}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 -480 0 0 {name=MD0N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -510 0 0 {name=l17 lab=X0}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -160 -480 0 0 {name=l19 lab=CODE2}
C {devices/lab_pin.sym} -120 -480 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 -560 0 0 {name=MD0P2 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -590 0 0 {name=l21 lab=XP0_1}
C {devices/lab_pin.sym} -120 -530 0 0 {name=l22 lab=X0}
C {devices/lab_pin.sym} -160 -560 0 0 {name=l23 lab=CODE2}
C {devices/lab_pin.sym} -120 -560 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -380 0 0 {name=MG0P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -410 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -280 -350 0 0 {name=l26 lab=G0}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l27 lab=X0}
C {devices/lab_pin.sym} -280 -380 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MG0N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l29 lab=G0}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l31 lab=X0}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -380 0 0 {name=MB0U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l33 lab=CM}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l34 lab=GB0}
C {devices/lab_pin.sym} -160 -380 0 0 {name=l35 lab=X0}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -300 0 0 {name=MB0N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l37 lab=GB0}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l38 lab=VL}
C {devices/lab_pin.sym} -160 -300 0 0 {name=l39 lab=G0}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=MD1N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l41 lab=X1}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l43 lab=CODE1}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MD1P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l46 lab=XP1_0}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l47 lab=CODE1}
C {devices/lab_pin.sym} 120 -560 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 180 -480 0 0 {name=MD1N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -510 0 0 {name=l49 lab=X1}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l51 lab=CODE2}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -560 0 0 {name=MD1P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l53 lab=XP1_0}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l54 lab=X1}
C {devices/lab_pin.sym} 160 -560 0 0 {name=l55 lab=CODE2}
C {devices/lab_pin.sym} 200 -560 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=MG1P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l58 lab=G1}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l59 lab=X1}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MG1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l61 lab=G1}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l63 lab=X1}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -380 0 0 {name=MB1U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -410 0 0 {name=l65 lab=CM}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l66 lab=GB1}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l67 lab=X1}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=MB1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l69 lab=GB1}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l70 lab=VL}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l71 lab=G1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MD2N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l73 lab=X2}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l74 lab=XN2_0}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l75 lab=CODE0}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -480 0 0 {name=MD2N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l77 lab=XN2_0}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l79 lab=CODE1}
C {devices/lab_pin.sym} 600 -480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -480 0 0 {name=MD2N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -510 0 0 {name=l81 lab=X2}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l83 lab=CODE2}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MD2P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l86 lab=XP2_0}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l87 lab=CODE0}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -560 0 0 {name=MD2P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -590 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l90 lab=XP2_0}
C {devices/lab_pin.sym} 560 -560 0 0 {name=l91 lab=CODE1}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -560 0 0 {name=MD2P2 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -590 0 0 {name=l93 lab=XP2_0}
C {devices/lab_pin.sym} 680 -530 0 0 {name=l94 lab=X2}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l95 lab=CODE2}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MG2P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l98 lab=G2}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l99 lab=X2}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MG2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l101 lab=G2}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l103 lab=X2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -380 0 0 {name=MB2U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -410 0 0 {name=l105 lab=CM}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l106 lab=GB2}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l107 lab=X2}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=MB2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l109 lab=GB2}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l110 lab=VL}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l111 lab=G2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=MD3N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l113 lab=X3}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l115 lab=CODE2}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MD3P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l118 lab=X3}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l119 lab=CODE2}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MG3P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l122 lab=G3}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l123 lab=X3}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MG3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l125 lab=G3}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l127 lab=X3}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -380 0 0 {name=MB3U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -410 0 0 {name=l129 lab=CM}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l130 lab=GB3}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l131 lab=X3}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=MB3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l133 lab=GB3}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l134 lab=VL}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l135 lab=G3}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -480 0 0 {name=MD4N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l137 lab=XN4_0}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l139 lab=CODE0}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -480 0 0 {name=MD4N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -510 0 0 {name=l141 lab=XN4_0}
C {devices/lab_pin.sym} 1400 -450 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l143 lab=CODE1}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -480 0 0 {name=MD4N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -510 0 0 {name=l145 lab=X4}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l146 lab=XN4_0}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l147 lab=CODE2}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=MD4P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -590 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l150 lab=XP4_0}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l151 lab=CODE0}
C {devices/lab_pin.sym} 1320 -560 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -560 0 0 {name=MD4P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l153 lab=XP4_0}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l154 lab=X4}
C {devices/lab_pin.sym} 1360 -560 0 0 {name=l155 lab=CODE1}
C {devices/lab_pin.sym} 1400 -560 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -560 0 0 {name=MD4P2 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -590 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1480 -530 0 0 {name=l158 lab=X4}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l159 lab=CODE2}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -380 0 0 {name=MG4P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -410 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l162 lab=G4}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l163 lab=X4}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MG4N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l165 lab=G4}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l167 lab=X4}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -380 0 0 {name=MB4U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -410 0 0 {name=l169 lab=CM}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l170 lab=GB4}
C {devices/lab_pin.sym} 1440 -380 0 0 {name=l171 lab=X4}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -300 0 0 {name=MB4N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=l173 lab=GB4}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l174 lab=VL}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l175 lab=G4}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -480 0 0 {name=MD5N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -510 0 0 {name=l177 lab=X5}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l178 lab=XN5_0}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l179 lab=CODE1}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -560 0 0 {name=MD5P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -590 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1720 -530 0 0 {name=l182 lab=X5}
C {devices/lab_pin.sym} 1680 -560 0 0 {name=l183 lab=CODE1}
C {devices/lab_pin.sym} 1720 -560 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -480 0 0 {name=MD5N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -510 0 0 {name=l185 lab=XN5_0}
C {devices/lab_pin.sym} 1800 -450 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1760 -480 0 0 {name=l187 lab=CODE2}
C {devices/lab_pin.sym} 1800 -480 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -560 0 0 {name=MD5P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -590 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l190 lab=X5}
C {devices/lab_pin.sym} 1760 -560 0 0 {name=l191 lab=CODE2}
C {devices/lab_pin.sym} 1800 -560 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -380 0 0 {name=MG5P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -410 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l194 lab=G5}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l195 lab=X5}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MG5N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l197 lab=G5}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l199 lab=X5}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -380 0 0 {name=MB5U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -410 0 0 {name=l201 lab=CM}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=l202 lab=GB5}
C {devices/lab_pin.sym} 1840 -380 0 0 {name=l203 lab=X5}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -300 0 0 {name=MB5N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -330 0 0 {name=l205 lab=GB5}
C {devices/lab_pin.sym} 1880 -270 0 0 {name=l206 lab=VL}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l207 lab=G5}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -480 0 0 {name=MD6N0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -510 0 0 {name=l209 lab=X6}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l210 lab=XN6_0}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l211 lab=CODE0}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=MD6P0 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -590 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2120 -530 0 0 {name=l214 lab=X6}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l215 lab=CODE0}
C {devices/lab_pin.sym} 2120 -560 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -480 0 0 {name=MD6N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -510 0 0 {name=l217 lab=XN6_0}
C {devices/lab_pin.sym} 2200 -450 0 0 {name=l218 lab=XN6_1}
C {devices/lab_pin.sym} 2160 -480 0 0 {name=l219 lab=CODE1}
C {devices/lab_pin.sym} 2200 -480 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -560 0 0 {name=MD6P1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -590 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2200 -530 0 0 {name=l222 lab=X6}
C {devices/lab_pin.sym} 2160 -560 0 0 {name=l223 lab=CODE1}
C {devices/lab_pin.sym} 2200 -560 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -480 0 0 {name=MD6N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -510 0 0 {name=l225 lab=XN6_1}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2240 -480 0 0 {name=l227 lab=CODE2}
C {devices/lab_pin.sym} 2280 -480 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -560 0 0 {name=MD6P2 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -590 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2280 -530 0 0 {name=l230 lab=X6}
C {devices/lab_pin.sym} 2240 -560 0 0 {name=l231 lab=CODE2}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -380 0 0 {name=MG6P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l234 lab=G6}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l235 lab=X6}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MG6N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l237 lab=G6}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l239 lab=X6}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -380 0 0 {name=MB6U L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -410 0 0 {name=l241 lab=CM}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l242 lab=GB6}
C {devices/lab_pin.sym} 2240 -380 0 0 {name=l243 lab=X6}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -300 0 0 {name=MB6N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -330 0 0 {name=l245 lab=GB6}
C {devices/lab_pin.sym} 2280 -270 0 0 {name=l246 lab=VL}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l247 lab=G6}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l248 lab=VSS}
T {GB pull-up: nfet_01v8 from CM with VDD on its gate. A pfet from CM leaks from the
tank in power-down, where CM is at VDD and its gate too.} -300 -230 0 0 0.2 0.2 {}
T {VL: about 0.1 V while EN is high, so that the tank's common-mode ripple on an on cell's
A and B never takes them below VSS while the gate sits at VDD. 0 V in power-down.
A flipped voltage follower holds it: VT from the replica MLR sets VL one matched V_GS
below VR, and MLK sinks the 4 pC that seven units dump through their pull-downs.} -300 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -900 0 0 {name=ME0P L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -930 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} -280 -870 0 0 {name=l250 lab=ENB}
C {devices/lab_pin.sym} -320 -900 0 0 {name=l251 lab=EN}
C {devices/lab_pin.sym} -280 -900 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -820 0 0 {name=ME0N L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -850 0 0 {name=l253 lab=ENB}
C {devices/lab_pin.sym} -280 -790 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} -320 -820 0 0 {name=l255 lab=EN}
C {devices/lab_pin.sym} -280 -820 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 -900 0 0 {name=MLS L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -930 0 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} -120 -870 0 0 {name=l258 lab=LT}
C {devices/lab_pin.sym} -160 -900 0 0 {name=l259 lab=ENB}
C {devices/lab_pin.sym} -120 -900 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 20 -900 0 0 {name=RL1 W=0.35 L=37.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l261 lab=LT}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l262 lab=VR}
C {devices/lab_pin.sym} 0 -900 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -900 0 0 {name=MLR L=0.5 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -930 0 0 {name=l264 lab=VR}
C {devices/lab_pin.sym} 140 -870 0 0 {name=l265 lab=VT}
C {devices/lab_pin.sym} 100 -900 0 0 {name=l266 lab=VR}
C {devices/lab_pin.sym} 140 -900 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -900 0 0 {name=RL2 W=0.35 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l268 lab=VT}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 200 -900 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -900 0 0 {name=RL3 W=0.35 L=37.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -930 0 0 {name=l271 lab=LT}
C {devices/lab_pin.sym} 320 -870 0 0 {name=l272 lab=Z}
C {devices/lab_pin.sym} 300 -900 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -900 0 0 {name=MLF L=0.5 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -930 0 0 {name=l274 lab=Z}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l275 lab=VL}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l276 lab=VR}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -900 0 0 {name=MLK L=0.15 W=20.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -930 0 0 {name=l278 lab=VL}
C {devices/lab_pin.sym} 540 -870 0 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l280 lab=Z}
C {devices/lab_pin.sym} 540 -900 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -900 0 0 {name=MLD L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -930 0 0 {name=l282 lab=VL}
C {devices/lab_pin.sym} 640 -870 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 600 -900 0 0 {name=l284 lab=ENB}
C {devices/lab_pin.sym} 640 -900 0 0 {name=l285 lab=VSS}
T {CM tap: 40.0 um of res_high_po from each side, about 72 kohm across the tank.
CM draws no DC current in any state, so power-down needs no enable here.} -300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=RCP W=0.35 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l286 lab=TP}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l287 lab=CM}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 -100 0 0 {name=RCN W=0.35 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -130 0 0 {name=l289 lab=TN}
C {devices/lab_pin.sym} -140 -70 0 0 {name=l290 lab=CM}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l291 lab=VSS}
T {Unit cell: 12.6 um MIM on each side of a 80.0 um nfet_01v8 switch (about 11 ohm on at tt); bias resistors 20.0 um of res_high_po.
MLA and MLB take A and B to VL as G rises. Through the bias resistors alone a switch
would sit half on for several ns at ss, -40 C, and the tank would lose most of its swing.} -300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 60 0 0 {name=CA0 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 30 0 0 {name=l292 lab=TP}
C {devices/lab_pin.sym} -300 90 0 0 {name=l293 lab=A0}
C {sky130_fd_pr/nfet_01v8.sym} -240 160 0 0 {name=MS0 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 130 0 0 {name=l294 lab=A0}
C {devices/lab_pin.sym} -220 190 0 0 {name=l295 lab=B0}
C {devices/lab_pin.sym} -260 160 0 0 {name=l296 lab=G0}
C {devices/lab_pin.sym} -220 160 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 260 0 0 {name=CB0 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 230 0 0 {name=l298 lab=TN}
C {devices/lab_pin.sym} -300 290 0 0 {name=l299 lab=B0}
C {sky130_fd_pr/res_high_po.sym} -140 100 0 0 {name=RA0 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 70 0 0 {name=l300 lab=A0}
C {devices/lab_pin.sym} -140 130 0 0 {name=l301 lab=GB0}
C {devices/lab_pin.sym} -160 100 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 220 0 0 {name=RB0 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 190 0 0 {name=l303 lab=B0}
C {devices/lab_pin.sym} -140 250 0 0 {name=l304 lab=GB0}
C {devices/lab_pin.sym} -160 220 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 100 0 0 {name=MLA0 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 70 0 0 {name=l306 lab=A0}
C {devices/lab_pin.sym} -40 130 0 0 {name=l307 lab=VL}
C {devices/lab_pin.sym} -80 100 0 0 {name=l308 lab=G0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 220 0 0 {name=MLB0 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 190 0 0 {name=l310 lab=B0}
C {devices/lab_pin.sym} -40 250 0 0 {name=l311 lab=VL}
C {devices/lab_pin.sym} -80 220 0 0 {name=l312 lab=G0}
C {devices/lab_pin.sym} -40 220 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=CA1 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l314 lab=TP}
C {devices/lab_pin.sym} 0 90 0 0 {name=l315 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 60 160 0 0 {name=MS1 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 0 {name=l316 lab=A1}
C {devices/lab_pin.sym} 80 190 0 0 {name=l317 lab=B1}
C {devices/lab_pin.sym} 40 160 0 0 {name=l318 lab=G1}
C {devices/lab_pin.sym} 80 160 0 0 {name=l319 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CB1 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l320 lab=TN}
C {devices/lab_pin.sym} 0 290 0 0 {name=l321 lab=B1}
C {sky130_fd_pr/res_high_po.sym} 160 100 0 0 {name=RA1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 70 0 0 {name=l322 lab=A1}
C {devices/lab_pin.sym} 160 130 0 0 {name=l323 lab=GB1}
C {devices/lab_pin.sym} 140 100 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 220 0 0 {name=RB1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 190 0 0 {name=l325 lab=B1}
C {devices/lab_pin.sym} 160 250 0 0 {name=l326 lab=GB1}
C {devices/lab_pin.sym} 140 220 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MLA1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 0 {name=l328 lab=A1}
C {devices/lab_pin.sym} 260 130 0 0 {name=l329 lab=VL}
C {devices/lab_pin.sym} 220 100 0 0 {name=l330 lab=G1}
C {devices/lab_pin.sym} 260 100 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=MLB1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=l332 lab=B1}
C {devices/lab_pin.sym} 260 250 0 0 {name=l333 lab=VL}
C {devices/lab_pin.sym} 220 220 0 0 {name=l334 lab=G1}
C {devices/lab_pin.sym} 260 220 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=CA2 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 0 {name=l336 lab=TP}
C {devices/lab_pin.sym} 300 90 0 0 {name=l337 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 360 160 0 0 {name=MS2 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 130 0 0 {name=l338 lab=A2}
C {devices/lab_pin.sym} 380 190 0 0 {name=l339 lab=B2}
C {devices/lab_pin.sym} 340 160 0 0 {name=l340 lab=G2}
C {devices/lab_pin.sym} 380 160 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=CB2 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l342 lab=TN}
C {devices/lab_pin.sym} 300 290 0 0 {name=l343 lab=B2}
C {sky130_fd_pr/res_high_po.sym} 460 100 0 0 {name=RA2 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 70 0 0 {name=l344 lab=A2}
C {devices/lab_pin.sym} 460 130 0 0 {name=l345 lab=GB2}
C {devices/lab_pin.sym} 440 100 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 220 0 0 {name=RB2 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 190 0 0 {name=l347 lab=B2}
C {devices/lab_pin.sym} 460 250 0 0 {name=l348 lab=GB2}
C {devices/lab_pin.sym} 440 220 0 0 {name=l349 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MLA2 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 0 {name=l350 lab=A2}
C {devices/lab_pin.sym} 560 130 0 0 {name=l351 lab=VL}
C {devices/lab_pin.sym} 520 100 0 0 {name=l352 lab=G2}
C {devices/lab_pin.sym} 560 100 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 220 0 0 {name=MLB2 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 190 0 0 {name=l354 lab=B2}
C {devices/lab_pin.sym} 560 250 0 0 {name=l355 lab=VL}
C {devices/lab_pin.sym} 520 220 0 0 {name=l356 lab=G2}
C {devices/lab_pin.sym} 560 220 0 0 {name=l357 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=CA3 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 30 0 0 {name=l358 lab=TP}
C {devices/lab_pin.sym} 600 90 0 0 {name=l359 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MS3 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 130 0 0 {name=l360 lab=A3}
C {devices/lab_pin.sym} 680 190 0 0 {name=l361 lab=B3}
C {devices/lab_pin.sym} 640 160 0 0 {name=l362 lab=G3}
C {devices/lab_pin.sym} 680 160 0 0 {name=l363 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=CB3 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l364 lab=TN}
C {devices/lab_pin.sym} 600 290 0 0 {name=l365 lab=B3}
C {sky130_fd_pr/res_high_po.sym} 760 100 0 0 {name=RA3 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 70 0 0 {name=l366 lab=A3}
C {devices/lab_pin.sym} 760 130 0 0 {name=l367 lab=GB3}
C {devices/lab_pin.sym} 740 100 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 220 0 0 {name=RB3 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 190 0 0 {name=l369 lab=B3}
C {devices/lab_pin.sym} 760 250 0 0 {name=l370 lab=GB3}
C {devices/lab_pin.sym} 740 220 0 0 {name=l371 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MLA3 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l372 lab=A3}
C {devices/lab_pin.sym} 860 130 0 0 {name=l373 lab=VL}
C {devices/lab_pin.sym} 820 100 0 0 {name=l374 lab=G3}
C {devices/lab_pin.sym} 860 100 0 0 {name=l375 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MLB3 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l376 lab=B3}
C {devices/lab_pin.sym} 860 250 0 0 {name=l377 lab=VL}
C {devices/lab_pin.sym} 820 220 0 0 {name=l378 lab=G3}
C {devices/lab_pin.sym} 860 220 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CA4 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l380 lab=TP}
C {devices/lab_pin.sym} 900 90 0 0 {name=l381 lab=A4}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=MS4 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 130 0 0 {name=l382 lab=A4}
C {devices/lab_pin.sym} 980 190 0 0 {name=l383 lab=B4}
C {devices/lab_pin.sym} 940 160 0 0 {name=l384 lab=G4}
C {devices/lab_pin.sym} 980 160 0 0 {name=l385 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=CB4 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l386 lab=TN}
C {devices/lab_pin.sym} 900 290 0 0 {name=l387 lab=B4}
C {sky130_fd_pr/res_high_po.sym} 1060 100 0 0 {name=RA4 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l388 lab=A4}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l389 lab=GB4}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l390 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 220 0 0 {name=RB4 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l391 lab=B4}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l392 lab=GB4}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l393 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MLA4 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l394 lab=A4}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l395 lab=VL}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l396 lab=G4}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l397 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 220 0 0 {name=MLB4 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 190 0 0 {name=l398 lab=B4}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l399 lab=VL}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l400 lab=G4}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l401 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=CA5 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l402 lab=TP}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l403 lab=A5}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MS5 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l404 lab=A5}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l405 lab=B5}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l406 lab=G5}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CB5 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l408 lab=TN}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l409 lab=B5}
C {sky130_fd_pr/res_high_po.sym} 1360 100 0 0 {name=RA5 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l410 lab=A5}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l411 lab=GB5}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l412 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 220 0 0 {name=RB5 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 190 0 0 {name=l413 lab=B5}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l414 lab=GB5}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MLA5 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l416 lab=A5}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l417 lab=VL}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l418 lab=G5}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MLB5 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l420 lab=B5}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l421 lab=VL}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l422 lab=G5}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 60 0 0 {name=CA6 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l424 lab=TP}
C {devices/lab_pin.sym} 1500 90 0 0 {name=l425 lab=A6}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MS6 L=0.15 W=80.0 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l426 lab=A6}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l427 lab=B6}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l428 lab=G6}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l429 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=CB6 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l430 lab=TN}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l431 lab=B6}
C {sky130_fd_pr/res_high_po.sym} 1660 100 0 0 {name=RA6 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 70 0 0 {name=l432 lab=A6}
C {devices/lab_pin.sym} 1660 130 0 0 {name=l433 lab=GB6}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1660 220 0 0 {name=RB6 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 190 0 0 {name=l435 lab=B6}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l436 lab=GB6}
C {devices/lab_pin.sym} 1640 220 0 0 {name=l437 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 100 0 0 {name=MLA6 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l438 lab=A6}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l439 lab=VL}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l440 lab=G6}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l441 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 220 0 0 {name=MLB6 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l442 lab=B6}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l443 lab=VL}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l444 lab=G6}
C {devices/lab_pin.sym} 1760 220 0 0 {name=l445 lab=VSS}
T {Fixed MIM across the tank, two 12.9 um squares in antiparallel so that each side
carries one bottom plate: puts 2.40 GHz near code 3.3 at tt with the core and bank drawn.} -300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 500 0 0 {name=CFIXP model=cap_mim_m3_1 W=12.9 L=12.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=l446 lab=TP}
C {devices/lab_pin.sym} -300 530 0 0 {name=l447 lab=TN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 500 0 0 {name=CFIXN model=cap_mim_m3_1 W=12.9 L=12.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 470 0 0 {name=l448 lab=TN}
C {devices/lab_pin.sym} -140 530 0 0 {name=l449 lab=TP}
