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
T {Reference diode: one finger of 16.8 um at L = 0.5, the tail's own unit,
carries the 100 uA at 6 uA/um, V_GS about 0.76 V at tt. IBIAS always flows, so this
node never moves with EN. Every sink in the macro copies it.} -300 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MD L=0.5 W=16.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=VSS}
T {Tail switch in the drain: 34 fingers of 8 um, about 3 ohm at ss_cold,
10 mV at 3.4 mA. The tail's channel stays formed while EN is low,
so closing this switch gives the full current at once.} -300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=MSW L=0.15 W=272 nf=34 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 10 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -220 40 0 0 {name=l6 lab=SWG}
C {devices/lab_pin.sym} -180 70 0 1 {name=l7 lab=DT}
C {devices/lab_pin.sym} -180 40 0 1 {name=l8 lab=VSS}
T {Tail: 34 diode fingers of 16.8 um, 3.4 mA, L = 0.5 for output
resistance. Its gate sits on the diode for good, so its 2 pF never
has to charge at wake-up. A source switch was tried first and
drew 0.4 pC from the diode at each wake, 15 ns of recovery.} -300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 190 0 0 {name=MT L=0.5 W=571.2 nf=34 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 160 0 1 {name=l9 lab=DT}
C {devices/lab_pin.sym} -220 190 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} -180 220 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 190 0 1 {name=l12 lab=VSS}
T {Transmission gate from the diode to NB, the gated bias of the
latch tails and detector sinks (about 0.7 pF). Low-Vt on both
sides, since NMOS alone has 0.05 V of overdrive at ss_cold.} 100 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -380 0 0 {name=MPASSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l14 lab=EN2}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -280 0 0 {name=MPASSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l18 lab=ENB3}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l19 lab=NB}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l20 lab=VDD}
T {NB pull-down in power-down, empties 0.7 pF within 5 ns} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -130 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l24 lab=VSS}
T {Enable chain, tapered by three to the tail switch's 0.5 pF gate.
ME4N is long and narrow (about 0.1 mA at ff) so that the switch turns the
tail off over about 5 ns: the tank's swing then decays before its common
mode returns to VDD, and no tank node overshoots the supply at power-down.} 450 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l27 lab=ENB}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -380 0 0 {name=ME2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -410 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 630 -380 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l35 lab=EN2}
C {devices/lab_pin.sym} 670 -380 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -300 0 0 {name=ME2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l37 lab=EN2}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=ME3P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l42 lab=EN2}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l43 lab=ENB3}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=ME3N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l45 lab=ENB3}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l46 lab=EN2}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -380 0 0 {name=ME4P L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -410 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 930 -380 0 0 {name=l50 lab=ENB3}
C {devices/lab_pin.sym} 970 -350 0 1 {name=l51 lab=SWG}
C {devices/lab_pin.sym} 970 -380 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -300 0 0 {name=ME4N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l53 lab=SWG}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l54 lab=ENB3}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l56 lab=VSS}
T {KICK sense on the switch's gate: a strong PMOS against a long NMOS
trips near 0.8 VDD, so KICK follows the switch only once it is fully on
and the tail carries its settled current.} 450 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MKP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l58 lab=SWG}
C {devices/lab_pin.sym} 520 30 0 1 {name=l59 lab=KS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MKN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l61 lab=KS}
C {devices/lab_pin.sym} 480 100 0 0 {name=l62 lab=SWG}
C {devices/lab_pin.sym} 520 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 100 0 1 {name=l64 lab=VSS}
T {KS delay: a 400 fF MOS capacitor against MKN's 25 uA holds KICK
until the tail is near its settled current. KICK releases the detector's
output clamps, so the detector pins charge upward from VSS only once the
tank runs. The tank does not wait for KICK: the enable edge starts it.
Opening the pass gate shares NB's load with the diode node, which dips
and recovers in about 2.5 ns. With 270 fF the tail carried only 68 % at
KICK at ff_hot (mirror bench).} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MKC L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 480 260 0 0 {name=l66 lab=KS}
C {devices/lab_pin.sym} 520 290 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 260 0 1 {name=l68 lab=VSS}
T {Three inverters square KS into KICK;
the last drives the detector clamps and the 15 fF kick MIM.} 650 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l70 lab=KS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l71 lab=K1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MK1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l73 lab=K1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l74 lab=KS}
C {devices/lab_pin.sym} 720 130 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 830 0 0 0 {name=l78 lab=K1}
C {devices/lab_pin.sym} 870 30 0 1 {name=l79 lab=K2}
C {devices/lab_pin.sym} 870 0 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MK2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 70 0 1 {name=l81 lab=K2}
C {devices/lab_pin.sym} 830 100 0 0 {name=l82 lab=K1}
C {devices/lab_pin.sym} 870 130 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 870 100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MK3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l86 lab=K2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l87 lab=KICK}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MK3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l89 lab=KICK}
C {devices/lab_pin.sym} 980 100 0 0 {name=l90 lab=K2}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l92 lab=VSS}
