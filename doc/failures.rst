Design failures
===============

Each entry is a run that failed while the design was built, with its cause
and the fix that the design now carries. Every figure here comes from the
bench named in the entry under ``signoff sim`` at the corner named, or, where
no bench is named, a short ngspice deck of the same block netlists at that
corner (run once while sizing and not kept). Entries about the drawn core,
mirror and bank, and runs that say "extracted", come from their extracted
layouts; every other figure comes from schematics. None comes from the model.

Core and bias
-------------

Core did not start at ss_cold
   With 2 x 72 um PMOS and 2 x 32 um NMOS per side, the wake bench at ss_cold
   showed an envelope that grew from 2 to 20 mV in 90 ns at code 0 and never
   grew at code 7. The stack of V_SG and V_GS left the tail in deep triode
   (0.33 mA through it, tail node at 8 mV). Both pairs were doubled, so they
   run near weak inversion, and the oscillator now starts at every corner
   (wake 85.0 ns at ss_cold, code 7, in the sign-off run of ``make test``).

Start-up loop gain near one at ss_cold
   With the PMOS pair as pfet_01v8 at L = 0.15 um the small-signal loop gain
   at code 7 was 1.24 at ss_cold (startup bench), and the envelope took
   about 11 ns per e-fold. That device's threshold is 0.93 V at ss and
   -40 C, against 0.60 V for pfet_01v8_lvt at L = 0.35 um (a one-device
   survey deck). The PMOS pair is now pfet_01v8_lvt at L = 0.35 um and both
   pairs are wider. The fixed MIM gave up the added gate capacitance (25.2
   to 23.4 um square). The loop gain is now 3.99 at ss_cold and 2.38 at
   ss_hot, its lowest corner (startup bench, schematic core).

Tail switched at its source
   The first enable switch sat between the tail device's source and VSS.
   Each wake then drew about 0.4 pC from the diode node to charge the tail
   device's gate through its channel, and the tail current took about 15 ns
   to settle. The switch moved to the tail device's drain, so the gate stays
   on the diode node through power-down.

KICK fired on a quarter-biased core
   KICK was timed on NB's level and fired 22 ns after EN with the tail at
   15 % of its settled current at ss_cold (wake 85.0 ns). It now follows the
   tail switch's own gate through a sense inverter and a 270 fF MOS
   capacitor (4 / 8 um). Without that capacitor the tail carried 53 % of its
   settled current at KICK at ss_cold, and with it the tail has settled
   (wake bench at ss_cold, 7.6 ns).

NB still moving at the end of the wake bench
   The nfet_01v8 pass switch that feeds NB had about 0.05 V of overdrive at
   ss_cold, so NB and the amplitude were still moving after 130 ns. A
   transmission gate (nfet_01v8_lvt and pfet_01v8_lvt) now feeds NB, which
   comes within 1 % of its settled level within 8 ns of EN at every corner
   (wake bench). The wake bench runs to 200 ns and refuses an envelope that
   moved by more than 1 % over its last two 10 ns windows.

Tank frequency far above the band
   Before the fixed MIM existed, code 0 ran at 4.8 GHz and code 7 at
   3.2 GHz at tt (front deck without buffers). A fixed MIM across the tank (27 um square, then 25.2 um
   after the core pairs were doubled) and 12 um unit MIMs bring the band to
   2.61 to 2.18 GHz at tt (tune bench).

Extracted mirror voided the wake bench
   With the mirror simulated from its layout, the wake bench stopped on "no
   such vector as itail": extraction renames devices and splits the tail
   device into fingers, so its device-current probe no longer existed. A
   0 V source between the mirror's TAIL and the core now carries the tail
   current in every bench.

KICK on a part-settled tail
   With a 270 fF delay capacitor the tail carried 68 to 70 % of its settled
   current when KICK rose at tt and ff_hot on the schematic (mirror bench),
   because opening NB's pass gate shares NB's load with the diode node,
   which dips and recovers in about 2.5 ns. A 6 x 8 um capacitor (about
   400 fF) brings it to 90.3 to 98.6 % extracted.

Bank band below the schematic's
   The drawn bank ran the band 3.9 % below the schematic at tt: 169 fF more
   differential capacitance at code 0. Magic adds each MIM's met3-met4
   overlap beside the device (15.7 fF beside a 12.6 um unit, against 327 fF
   in the device), the switch's interdigitated strips add about 15.6 fF from
   A to B in each unit, and the plates and buses add capacitance to the
   substrate. The fixed MIM went from 2 x 14.25 um to 2 x 12.9 um, so the
   extracted band holds 2.40 GHz inside it. Because the first of these is an
   extraction artefact that the silicon will not show, the silicon band
   should run about 1.7 % above the extracted one.

Bank switches half on after a large step
   At ss_cold a step from code 0 to 7 while running let the tank fall from
   1.35 to 0.49 V and the divider lose seven cycles (modes bench). The six
   switches' gates rose within a nanosecond, but their ends sat at the
   common mode (about 0.9 V) and fell to VL only through 18 kohm, so the
   switches spent several nanoseconds in their lossy region. Small
   pull-downs from A and B to VL alone did not help, because the 14 of them
   dumped about 5 pF into VL and lifted it to 0.62 V through the 2 kohm
   divider. A flipped voltage follower with a 20 um sink now holds VL, and
   the same step dips to 0.79 V with no lost cycle.

Bank DRC
   Via2 pads stuck out of 0.3 um met3 tracks and left 0.015 um notches
   (m3.2), via stacks at the common-mode resistors fell under met3's
   minimum area (m3.6), and the switch diffusions lay more than 15 um from a
   substrate tap (LU.2). The tracks are 0.46 um at a 0.8 um pitch, the
   stacks carry 0.6 um met3 patches, and each switch has its own p+ ring.

Bank ends below VSS at wake
   With code 7 at ff_hot and EN rising at 2 ns, VL fell to -0.338 V and the
   ends of every on unit to -0.34 V within a nanosecond, and the switches,
   pull-downs and GB pull-downs saw up to 2.30 V from gate to drain (a short
   deck of the front, extracted bank, run once and not kept). The tank's
   common-mode step pulled about 3 pC through the on units' MIMs, and VL's
   follower can only sink. Every unit now stays off until ENL, which rises
   3 to 5 ns after EN and falls with it, so no unit is on while the common
   mode falls. The same deck gives ends no lower than -0.003 V at that edge.

Bank off level collapsed after a step down
   In the same deck a step from code 7 to 0 while running pulled the
   common-mode tap to 0.03 V: seven units' GB nodes and ends (about 5 pF)
   had to charge from it through 36 kohm. For about 100 ns the off ends sat
   near VSS while the tank swung them to -0.51 V. The tap is gone. An lvt
   follower from VDD (MB<u>U) now lifts GB within a nanosecond, a 1.5 uA
   sink (MB<u>K) keeps it from creeping to the supply, and the switch stays
   on until its ends have left VL: G is a NAND of X and a slow copy XD,
   while the pull-downs follow X at once.

Bank TP and TN loads unequal
   Extracted at tt and code 0, TN carried 2.4 % more than TP. With ten
   fingers the switch's B end took six strips, both outer ones among them,
   and the schematic alone gave 15.2 fF (its junction areas, int((nf+2)/2)
   against int((nf+1)/2) strips). The drops from each unit to the channel
   also ran under the B MIM and the TN bus. The switch now has eleven
   fingers, the lower MIM is the mirror image of the upper one, and every
   drop has a met2 twin above the axis. The bank bench reads each side with
   the other at AC ground: 0.09 % at tt, extracted.

Detector
--------

Detector scale differed by 30 % between corners
   With the replica pair equal to the followers, the scale factor came out
   2.6 at tt and 3.45 at ss_hot (front deck, code 7). The followers deliver their current in
   short bursts at the peaks, which costs a nearly constant 0.13 V that a
   fixed scale cannot absorb. The replica now runs at ten times the
   followers' current density (a quarter of the width at 2.5 times the
   current), which cancels most of that loss.

Detector mismatch near the limit
   With 8 um followers and 2 um replica devices, the 3 sigma window of 20
   samples reached -9.9 %. Followers of 16 um, replica devices of 4 um and
   sinks at L = 1 um brought it to -9.1 % to +6.7 %, and followers of 24 um
   with 6 um replica devices to -8.0 % to +7.1 % (det bench at tt with 20
   samples, schematic).

Divider and buffers
-------------------

Model bin gap
   nfet_01v8 with fingers of 1.5, 2 or 3 um at some widths stops ngspice with
   "u0 is not positive". Finger widths that load are used instead.

Tank buffer too weak for the latch tails
   A 3 / 6 um inverter with a series PMOS enable switch swung only 0.38 to
   1.16 V at 2.4 GHz. The enable switch moved to an NMOS on the drain side.

Divider counted 32 and 25
   The latch tail node fell to about 0.1 V where the CMOS clocks cross, so
   the held state was lost. The clock pair became nfet_01v8_lvt.

Latch pair ran as a ring with a silent tank
   With the clocks resting at mid-rail the two latches oscillated, first
   slowly and then at 2.1 GHz, even with a 1:4 clock-pair skew, because the
   4 um hold pair had a loop gain near one. The hold pair grew to 12 um, the
   track pair to 8 um, and a standing 0.1 mA stays in the hold pair.

DIV edges with a silent tank at ff_hot
   Six DIV edges appeared in 300 ns at ff_hot (silent bench). With the converter output
   static at VDD, TSPC nodes floated and leakage rang the stage's loop about
   every 40 ns. Weak keepers (0.42 / 2 um) now hold each dynamic node; at
   L = 1 um they slowed the first stage too much at 2.75 GHz.

Divider failed at the slow corners
   At ss_cold the converter's first stage (1 / 2 um) swung only 0.5 V at
   1.2 GHz and missed the next trip point, and the minimum-size TSPC stage
   swung only 0.8 to 1.7 V at 1.3 GHz. At ss_hot the count came out 20 to
   24 (div bench). The converter's gain stage doubled (2 / 4 um) with a milder skew in
   its second stage, and every TSPC device doubled. The tank buffer's
   self-biased stage alone swung only 0.23 to 1.14 V from a 0.45 V tank at
   ss_cold, so an output inverter now restores the rails.

Divider stopped at ss, -40 C with passives low
   The tank ran at 2.509 GHz with 3.05 V pp, but CLKDIV never toggled
   (top bench). The tank buffer's first stage has the EN switch in series
   with its NMOS, the output stage had none at the same 1:2 ratio, so the
   output's trip point sat below the first stage's rest level and the clocks
   rested at 0.56 V. The latches' clocked tail was starved, and at 3.0 GHz
   with 0.4 V per side the clocks swung only 0.19 to 0.66 V. The output NMOS
   is now a third of the PMOS, and the clocks rest at 0.94 V at ss_cold.
   A three times wider output stage also worked but raised the power-down
   current at ff_hot from 3.27 to 4.58 uA.

Converter loop margin after the low-Vt gain stage
   The low-Vt gain stage gains about 35 at ss, -40 C, and with a 31 kohm
   feedback resistor the converter's loop crossed near 470 MHz with 33.9
   degrees of margin at ss_cold (buf bench). About 200 kohm gives 60.1
   degrees at the worst corner, ss_cold_rclow.

Divider ratio read early
   At ff_hot_rchigh the div bench read 15.989 when timed from 40 ns after EN
   and 16.0000 from 100 ns. The converter's input bias drifts for about 80 ns
   under a full swing and moves the divided edges by picoseconds, a phase
   drift and not a miscount. The bench times its periods from 100 ns.

Benches and measurements
------------------------

Comparison read as a redirect
   In the top bench ``let pass = passlevel > half`` wrote a file named half
   and printed the PASS level (1.8) as the figure. Comparisons in the
   control language use ``gt`` and ``lt``.

Device current missing after reset
   The wake bench's tail-current vector was empty because ``reset`` clears
   the save list. Every bench now saves after its ``reset``.

Wake figure from a dead tank
   At ss_cold, code 7 did not start, yet the post-processor reported 0.04 ns
   to 90 % of a 0.000 V envelope. It now refuses a final peak under 0.1 V and
   an envelope still moving at the end of the run.

Phase-noise bench
   The noise analysis needs an input source with an AC value; the enable
   source's DC value (its first PWL point, 0 V) held the core off at the
   operating point until it was given ``dc {vdd}``; and a differential probe
   of 0.5 A per side read half the impedance.

Stress bench skipped its last device
   ngspice word lists index from 1, and ``$list[0]`` also returns the first
   word, so a loop from 0 measured the first device twice and never the
   last. The loop runs from 1 to the count.

Single-point AC results are scalars
   In the core's conductance bench a one-point ``.ac`` gives scalar
   vectors, so ``real(v(x)[0])`` failed. The bench takes ``real()`` and
   ``imag()`` without an index.

Divider slips read from the delay's drift
   The modes bench first counted the tank cycles between successive
   divided edges and reported four slips at ss_cold. Three of them were
   the divider's own delay drifting by 110 to 240 ps as the code steps moved
   the clock swing, which moves a divided edge across a tank edge without
   any miscount. The bench now times each divided edge against the tank edge
   that it should follow and counts only jumps of more than three quarters
   of a period. The fourth, at the step from code 0 to 7, was real (see the
   bank's turn-on below).

Model
-----

Model frequency 1.17 % high at ss_cold (first attempt)
   The first fit drove the active part (core, mirror, buffers, detector and
   routes, without the tank) at 0.4 to 1.65 V peak and fitted its
   capacitance with one polynomial through all six points. The model then
   ran 0.84 % above the transistors at code 0 at tt and 1.17 % at ss_cold
   (model bench on the tree that became commit 18faa91, model against the
   extracted core, mirror and bank), falling towards 0 % at code 7. The active capacitance dips
   near 0.6 V and rises steeply above, so the polynomial missed the swing
   range (1.0 to 1.3 V peak) by up to 15 fF. The drive amplitudes are now
   0.4, 0.8, 1.0, 1.2, 1.4 and 1.6 V and the capacitance is fitted from
   0.8 V up. Refitted on the same runs, the worst codes came to +0.40 % at
   tt, +0.56 % at ss_cold and +0.49 % at ff_hot.

A memoryless fit of the third harmonic (second attempt)
   What is left rises with frequency at every corner. The whole front, coil
   and bank included, driven by a sine at code 0 and tt reaches zero phase
   at 2.646 GHz, while the transistors oscillate at 2.630 GHz (a short deck
   of the extracted front, not kept). The rest is
   the tank's harmonics: the active part's in-phase third-harmonic current
   is about 1.5 times the tanh's at 1.15 V. A fit of a memoryless odd
   current (v, v^3, v^5 and the tanh) to the fundamental and the third
   harmonic together missed the fundamental by 1 mA at 1.15 V, so the
   active part has memory that such a model cannot carry. The model keeps
   the fundamental-only fit and stays a few tenths of a percent high at
   code 0.

Self-test logic
---------------

Monitors, timing and unknowns
   The testbench first left every flop unknown because EN and TM were 0
   from time zero, so no reset edge happened; the logic now needs EN or TM
   low at start-up, as the top bench gives it. A 1 ps timescale rounded the
   DIVCLK period and miscounted the 65536 window. A missing .vvp left every
   d_cosim output at 0, which read as PASS = 0; a probe output (known)
   now gates the figure.

Setup slack at the cold slow corner
   The first flow repaired timing on the ss_100C_1v60 view, where the
   routed logic had 0.30 ns of setup slack with the 5 % derate. On the
   ss_n40C_1v60 view, which is slower at 1.60 V, it had -0.003 ns (flow
   bench, before commit b06847f). The flow now repairs on the cold view and holds 0.3 ns of setup
   and 0.2 ns of hold margin, since its own repair sees no derate. The
   worst slacks are 0.29 ns slow and 0.21 ns fast.

Planted limit-compare fault read as no value
   In the first CI run with the logic bench (clean clone of e527f6b), the
   planted fault
   limit_compare made the bench print 9 failures, but the sign-off read the
   run as giving no value and so did not count the fault as caught. The
   Icarus reset test, which the bench runs, ends a failing run with a
   FATAL line, and the bench echoed it. The bench now keeps the Icarus
   output in its own log and prints only the counts.

Coil generator
--------------

Negative inductance
   The first L from Y11 came out at -2.07 nH because the reference's Eq. 18
   takes Im(-1/Y11). The generator uses Im(1/Y11) / omega.

Resistor reference temperature
   ngspice ignores ``tref`` on a resistor model, so the coil's own model
   sets ``tnom = 30`` to match the kit's metal resistors.
