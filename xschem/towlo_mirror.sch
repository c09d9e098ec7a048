v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Towlo tail mirror with enable and kick} -560 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -520 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -240 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -520 -210 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=NB}
C {devices/opin.sym} -520 -150 0 0 {name=p6 lab=KICK}
C {devices/iopin.sym} -520 -120 0 0 {name=p7 lab=TAIL}

T {Reference diode: 16.8 um at L = 0.5 carries the 100 uA
at 6 uA/um, V_GS about 0.76 V at tt. Every sink on NB
is this device scaled by its current.} -300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MD L=0.5 W=16.8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=VSS}

T {Pass switch from the diode to NB. NB stays below 1 V,
so an NMOS alone conducts; 4 um keeps it under 300 ohm.} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MPASS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 lab=NB}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSS}

T {NB pull-down in power-down; 1 um empties NB's 3 pF within 10 ns.} 300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSS}

T {Enable inverter, minimum size} 600 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l20 lab=VSS}

T {Tail: 34 diode fingers of 16.8 um, 3.4 mA. L = 0.5 for output
resistance; its 571 um of gate make most of NB's 3 pF.} -300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=MT L=0.5 W=571.2 nf=34 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 50 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} -220 80 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} -180 110 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -180 80 0 1 {name=l24 lab=VSS}

T {KICK sense: a tenth-size copy of the diode (10 uA when settled)
against a weak long PMOS (1 to 3 uA) pulls KS low once NB is
within about a tenth of its settled level.} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MKP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 10 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 80 40 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 120 70 0 1 {name=l27 lab=KS}
C {devices/lab_pin.sym} 120 40 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MKN L=0.5 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l29 lab=KS}
C {devices/lab_pin.sym} 80 140 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 120 170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 140 0 1 {name=l32 lab=VSS}

T {Three inverters square the slow KS edge into KICK;
the last drives the 15 fF kick MIM and the detector clamps.} 300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 380 40 0 0 {name=l34 lab=KS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 lab=K1}
C {devices/lab_pin.sym} 420 40 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MK1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l37 lab=K1}
C {devices/lab_pin.sym} 380 140 0 0 {name=l38 lab=KS}
C {devices/lab_pin.sym} 420 170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 40 0 0 {name=MK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 10 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 540 40 0 0 {name=l42 lab=K1}
C {devices/lab_pin.sym} 580 70 0 1 {name=l43 lab=K2}
C {devices/lab_pin.sym} 580 40 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=MK2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 110 0 1 {name=l45 lab=K2}
C {devices/lab_pin.sym} 540 140 0 0 {name=l46 lab=K1}
C {devices/lab_pin.sym} 580 170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 580 140 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 40 0 0 {name=MK3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 10 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 700 40 0 0 {name=l50 lab=K2}
C {devices/lab_pin.sym} 740 70 0 1 {name=l51 lab=KICK}
C {devices/lab_pin.sym} 740 40 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MK3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 1 {name=l53 lab=KICK}
C {devices/lab_pin.sym} 700 140 0 0 {name=l54 lab=K2}
C {devices/lab_pin.sym} 740 170 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 740 140 0 1 {name=l56 lab=VSS}
