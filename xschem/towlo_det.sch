v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Towlo peak detector with replica} -560 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -520 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -240 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -520 -210 0 0 {name=p4 lab=KICK}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} -520 -150 0 0 {name=p6 lab=TP}
C {devices/iopin.sym} -520 -120 0 0 {name=p7 lab=TN}
C {devices/opin.sym} -520 -90 0 0 {name=p8 lab=VDETP}
C {devices/opin.sym} -520 -60 0 0 {name=p9 lab=VDETN}

T {Local inverters for EN and KICK, minimum size} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -260 0 0 {name=MIEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -290 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -260 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -170 0 0 {name=MIEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -40 -260 0 0 {name=MIKP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -290 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -60 -260 0 0 {name=l10 lab=KICK}
C {devices/lab_pin.sym} -20 -230 0 1 {name=l11 lab=KICKB}
C {devices/lab_pin.sym} -20 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -40 -170 0 0 {name=MIKN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l13 lab=KICKB}
C {devices/lab_pin.sym} -60 -170 0 0 {name=l14 lab=KICK}
C {devices/lab_pin.sym} -20 -140 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 -170 0 1 {name=l16 lab=VSS}

T {Drain header: cut while EN is low, so the followers cannot
feed the pin loads from a tank resting near VDD. After KICK its
drop holds the pins' first rise to about 30 mV/ns (20 ns at tt).
12 um would take 5 ns but leaks 0.33 uA more at ff_hot in power-down.} 160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -260 0 0 {name=MH L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l19 lab=VDH}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l20 lab=VDD}

T {Followers: low-Vt, so the replica output keeps 0.15 V for its sink
at ss_cold. Both share VDETP, which holds the larger of the two peaks.
24 um in 6 fingers each, as landed, so the tank's load is unchanged.
23 uA over 48 um is 0.5 uA/um at L = 0.15, about a seventh of the
specific current (2 n mu Cox U_T^2 W / L, 3.4 uA/um), so the replica
sits in weak inversion and the followers nearly so at their peaks.
Pelgrom: 5.46 mV um / sqrt(24 x 0.15) = 2.9 mV per device, about
0.7 % of the 0.43 V reading at tt for the four devices together. The
det bench's 20 samples at tt give 0.56 to 0.69 % (one sigma, per code).
Wider followers would load the tank and gain little there.} -300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 40 0 0 {name=MF1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 10 0 1 {name=l21 lab=VDH}
C {devices/lab_pin.sym} -220 40 0 0 {name=l22 lab=TP}
C {devices/lab_pin.sym} -180 70 0 1 {name=l23 lab=VDETP}
C {devices/lab_pin.sym} -180 40 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 40 0 0 {name=MF2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 10 0 1 {name=l25 lab=VDH}
C {devices/lab_pin.sym} -60 40 0 0 {name=l26 lab=TN}
C {devices/lab_pin.sym} -20 70 0 1 {name=l27 lab=VDETP}
C {devices/lab_pin.sym} -20 40 0 1 {name=l28 lab=VSS}

T {Replica pair with gates at the tank's common mode, so VDETP - VDETN
drops the V_GS and its drift. MR1 and MR2 are copies of MF1 and MF2
(same device, W, L and fingers) at the same current, so the replica
matches the followers' shared node in current per unit width.
The followers' peak deficit (they deliver their current in short
bursts at the peaks) and their body effect are left to the fixed
scale factor, never to the replica. Draw the four in one row on a
shared VDH drain, fingers ordered MF1 MR1 MR2 MF2 MF2 MR2 MR1 MF1
three times, so that every device has the same centroid and
neighbours share VDH or their own source, with a dummy at each end.} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 40 0 0 {name=MR1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 1 {name=l29 lab=VDH}
C {devices/lab_pin.sym} 240 40 0 0 {name=l30 lab=CM}
C {devices/lab_pin.sym} 280 70 0 1 {name=l31 lab=VDETN}
C {devices/lab_pin.sym} 280 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 40 0 0 {name=MR2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 10 0 1 {name=l33 lab=VDH}
C {devices/lab_pin.sym} 400 40 0 0 {name=l34 lab=CM}
C {devices/lab_pin.sym} 440 70 0 1 {name=l35 lab=VDETN}
C {devices/lab_pin.sym} 440 40 0 1 {name=l36 lab=VSS}

T {Common-mode taps: 60 um of res_high_po each (about 55 kohm),
110 kohm across the tank against its 200 ohm. The 54 fF MIM
filters what mismatch leaves of the carrier at CM.} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 40 0 0 {name=RCP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 10 0 0 {name=l37 lab=TP}
C {devices/lab_pin.sym} 660 70 0 0 {name=l38 lab=CM}
C {devices/lab_pin.sym} 640 40 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 40 0 0 {name=RCN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 10 0 0 {name=l40 lab=TN}
C {devices/lab_pin.sym} 780 70 0 0 {name=l41 lab=CM}
C {devices/lab_pin.sym} 760 40 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 40 0 0 {name=CCM model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 10 0 0 {name=l43 lab=CM}
C {devices/lab_pin.sym} 900 70 0 0 {name=l44 lab=VSS}

T {Sinks from NB at L = 1 for matching, the same 5.6 um under the
followers and the replica: 100 uA x (5.6 / 1) / (16.8 / 0.5) = 17 uA,
about 23 uA each as simulated at tt, since L = 1 against the diode's
0.5 does not scale exactly. 23 uA sets the pins' last approach, C n U_T / I =
10 pF x 36 mV / 23 uA = 16 ns, and the block's 48 uA stays under
its 60 uA budget. Draw them side by side, interleaved.} -300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 260 0 0 {name=MSP L=1 W=5.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 1 {name=l45 lab=VDETP}
C {devices/lab_pin.sym} -220 260 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} -180 290 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -180 260 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 260 0 0 {name=MSN L=1 W=5.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 230 0 1 {name=l49 lab=VDETN}
C {devices/lab_pin.sym} -60 260 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} -20 290 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 1 {name=l52 lab=VSS}

T {Output clamps: hold both pins at VSS until KICK, so they
charge upward through the followers after the kick.} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l53 lab=VDETP}
C {devices/lab_pin.sym} 240 260 0 0 {name=l54 lab=KICKB}
C {devices/lab_pin.sym} 280 290 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l57 lab=VDETN}
C {devices/lab_pin.sym} 400 260 0 0 {name=l58 lab=KICKB}
C {devices/lab_pin.sym} 440 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 440 260 0 1 {name=l60 lab=VSS}
