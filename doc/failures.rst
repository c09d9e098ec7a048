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

Drawn core and mirror
---------------------

Tail switch ring tied to VSS only through the substrate
   The p+ ring around the mirror's tail switch had met1 over its whole
   length, but that met1 stopped 0.6 um short of the mirror's own ring and
   met no other metal. LVS and extraction passed, because Magic merges every
   p+ tap into the substrate node. It was found by reading the layout with
   a connectivity of metals, contacts and taps in which no substrate joins
   them, where the switch ring came out as a net of its own. A met1 bridge now
   joins the two rings. The same reading is now a row of the core and of the
   mirror (taps bench), under which every ring and tap lands on its own
   supply, and the missing bridge is a planted fault that fails it.

Tail current through a 0.6 um met1 rail
   All 3.4 mA of the tail left the mirror through the ring's 0.4 um met1 side
   and a 0.6 um met1 rail to a VSS pin of 0.8 by 0.6 um: about 5.8 mA/um in
   the rail and 8.5 mA/um at the neck, against the 1 mA/um that the layout
   allows itself (the kit allows about 2.8 on met1 at 90 C). The left-end
   vias reached the pin only through about 37 um of ring, about 12 ohm. Both
   VSS tracks now end on a 4.8 um met2 strap beside the ring that carries
   the VSS pin (0.71 mA/um), and no tail current runs in the ring. The same
   rule also failed on the mirror's TAIL track (2.6 um of met2, now
   3.4 um), the core's VDD rail (2.2 um of met2, now 4 um), the core's
   TAIL and VDD straps (2 um of met3, now 3.4 um) and the core's drain
   tracks, which carry up to one half's 1.7 mA across a row in 1.2 um (now
   1.8 um).

Wide metal spacing after the widening
   Met2 over 3 um wide needs 0.28 um of space (m2.3ab) and met3 over 3 um
   needs 0.4 um (m3.3cd). The widened TAIL track fell 0.15 um from SWG and
   0.255 um from the gate links' pads, and the core's 3.4 um straps 0.32 um
   from the inner gate links. SWG is now a 0.34 um track with single via2
   drops grown sideways, and the core's inner gate links moved 0.16 um out.

Gate links opened by an undersized via2
   The first single via2 drop on SWG was painted as a 0.2 um square. Magic
   treats via2 as a contact area of at least 0.28 um and wrote no cut for
   it, so the bottom gate strap of the tail switch lost SWG and LVS failed.
   The drop is now a 0.28 um via2 area.

Un-crossed NMOS quad passed DRC and LVS
   Drawn with both halves of MN1 on the left (the quad's net table changed),
   the core passed DRC and LVS, because LVS merges parallel halves. The
   centroid rows of the core and the mirror now read each matched device's
   gate positions from the drawn GDS, with devices found by their gate and
   diffusion nets, and the planted un-crossed quad fails the NMOS row with
   10.4 um between the centroids.

Stale GDS after a script error
   Magic exits 0 after a Tcl error, and the layout rule checked only that a
   GDS existed, so a failed script left the old GDS in place and it passed.
   The rule now removes the GDS before the run and fails on error lines in
   Magic's log.

Kick share measured with TAIL held at 0.3 V
   The mirror bench held TAIL with a source at 0.3 V, while in the macro TAIL
   starts from near VDD in power-down and falls as the tail current rises.
   The bench now loads TAIL from VDD through a resistor that gives about
   0.3 V at 3.4 mA, with the core's extracted tail capacitance (0.42 pF with
   the tank at VDD to 0.63 pF running at tt, taken as 0.6 pF). On the
   extracted mirror the kick share at ff_hot fell from 90.3 % with TAIL held
   to 86.9 % with TAIL loaded (mirror bench), still above its 85 % floor.

Start-up credited to the KICK edge
   The notes said that the KICK edge steps TP by about 15 mV to start the
   oscillator. In the wake bench at ss_hot, with the core, mirror and bank
   extracted, KICK rises 14.86 ns after EN, while the code 7 envelope has
   reached 90 % at 9.77 ns. The enable edge starts the tank: its common-mode
   step reaches the differential mode through the kick MIM, which loads TP
   alone while KICK is low. The differential voltage reaches 0.09 mV (code 7)
   and 0.24 mV (code 0) within 1 ns of EN and about 1 to 2 mV within 2 ns.
   KICK releases the detector's output clamps, and the notes now say so.

Stress figure blind to the enable edges
   The stress bench took its maximum over 100 to 115 ns, after the wake had
   settled, and EN only rose. Run from t = 0 through EN rising, falling and
   rising again and a code step, with bulk terms, it read 2.335 V at ff_hot
   (stress bench, core, mirror and bank extracted): gate-to-bulk of the bank's
   bias switch MB4U at the 0 to 7 code step, and 2.30 V on every on cell's
   switch and pull-downs after the wake, when the wake charge pulled the
   switch ends to -0.546 V. The bank's repair is in its own entries. The
   bench now covers both edges, both code steps and all six terminal pairs.

Tank overshoot at power-down
   When EN fell, the tail's drain switch turned off within 0.5 ns, the tank's
   common mode rose to VDD while its swing was still full, and TP reached
   2.061 V at ff_hot, code 0 (probe deck with the stress bench's circuit, core,
   mirror and bank extracted). ME4N, which turns the switch off, is now
   0.42 by 1 um, so the switch's gate falls over about 5 ns and the swing
   decays before the common mode returns to VDD: TP then peaks at 1.987 V
   after the edge against 1.980 V while running.

Tank above the supply at the fast corners
   At ff, the tank is voltage-limited: a 3.4 mA tail into the code 0 tank
   would swing it well beyond the rails, and the PMOS pair conducts in
   reverse at each peak, so TP runs 0.1 mV above VDD at ff_hot and 71 mV
   above it at ff, 1.98 V and -40 C, code 0 (probe deck, extracted). Every
   NMOS whose gate or drain is on the tank then sees that peak to its bulk.
   A resistor between VDD and the PMOS pair's sources was tried in a probe
   deck (ideal resistor, 10, 20 and 30 ohm): at ff and -40 C, code 0, the
   peak fell only from 2.051 to 2.039, 2.026 and 2.006 V, because the swing
   grew as the common mode fell, while at ss_cold the tail lost 30 to 80 mV
   of its headroom. It was not taken.

Detector with a matched replica
-------------------------------

Matched replica read 16 % low at ss_hot
   The replica was made two copies of the followers (24 um in 6 fingers,
   L = 0.15, each pair over a 5.6 um sink of about 23 uA), and K was fixed
   at 2.654 from tt. The det bench then read -15.8 % at ss_hot, code 7, and
   +7.9 % at ss_cold, code 0 (det bench under ``signoff sim`` at each
   corner, core, mirror and bank extracted). VDETP - VDETN over the
   amplitude runs from 0.317 there to 0.407 at ss_cold, code 0, a spread
   of 28 %, and no single K holds both ends within 10 %. The followers
   deliver the sinks' current in short bursts at the peaks, which costs
   about n U_T ln sqrt(2 pi a / n U_T) below the peak, and their sources
   sit higher than the replica's, so their threshold is higher. The loss
   is nearly constant (half the amplitude less VDETP - VDETN is 0.13 to
   0.15 V at every corner and code), while K can absorb
   only a loss in proportion to the amplitude, and ss_hot has the smallest
   amplitude (0.81 V peak at code 7) and the largest U_T. The tank adds its
   own share: at ss_hot the top of TP stands 0.394 V above the mean common
   mode at code 7, against 0.405 V for half the differential peak, and
   0.555 V against 0.537 V at code 0. In a detector-only deck with sine
   drive, followers and replica of 48 or 96 um, an L of 0.3 or 0.5 um, or
   half the sink current each moved the ss_hot reading against tt by less
   than 0.5 %. The row is open.

Detector mismatch window set by the sign of the worst code
   With K centred on codes 7 and 0 at tt, those codes read -3.2 % and
   +3.4 % on average over 20 mismatch samples, and each sample's figure
   (its worst code, with its sign) fell on one or the other. The 3 sigma
   window of the 20 figures came to -11.3 % to +12.1 %, although each code
   alone moved by 0.56 to 0.69 % (one sigma) with the matched replica (det
   bench at tt with 20 samples, core, mirror and bank extracted). With K
   taken from code 0 instead, every code reads low, and the window is
   -8.3 % to -4.3 %. The figure is open.

Stepped detector bench read 1.5 % low at ss_hot
   The det bench first stepped the code 60 ns apart (code 7 read up to
   105 ns, code 3 up to 165 ns, code 0 up to 225 ns). At ss_hot it read
   VDETP - VDETN over the amplitude 1.3 % and 1.5 % lower for codes 3 and 0
   than separate 200 ns runs from their own enable edges at a 10 ps step,
   against 0.35 % at tt. After a step, the pins end their approach with a
   time constant of C n U_T / I (about 16 ns at ss_hot), and the tank's
   amplitude still drifts. The steps are now 80 ns apart (code 7 read up to
   110 ns, code 3 up to 190 ns, code 0 up to 270 ns), and the two benches
   then agree within 0.54 % at ss_hot and 0.11 % at tt.

Half-swing replica read 14 % low at ss_hot
   Each replica gate was driven with half of its tank side's swing through
   a MIM divider (54 fF from the tank side over 35 fF to CM, biased from CM
   through 27 kohm), which passes 0.483 of the swing at tt and loads each
   tank side with about 28 fF. With K = 4.534 fixed at tt, the det bench
   read -2.2, +0.7 and +2.2 % at tt, -13.9, -7.8 and -4.7 % at ss_hot,
   -2.6, -0.2 and +1.3 % at ss_cold and -2.3, +0.8 and +2.5 % at ff_hot
   (codes 7, 3 and 0, det bench under ``signoff sim`` at each corner, core,
   mirror and bank extracted). The followers' drop from the top of their
   gate exceeds the replica's by about 50 mV at every code (0.700 V against
   0.649 V at tt, code 7, and 0.679 V against 0.631 V at ss_hot), not the
   14 mV that weak inversion gives. Part of it is body effect, and part is
   the followers' overdrive at their peaks, where each carries several
   times the sink current in moderate inversion. The 50 mV is 32 % of the
   smallest reading (0.151 V at ss_hot, code 7) and 20 % of the largest at
   tt, and a fixed K cannot take both. The tank's shape adds its own share,
   because the replica sees only half of the common-mode ripple at the
   peaks. A crossed divider, 54 fF from the own side and 9.5 fF from the
   other, so that the replica gate follows most of the common mode, read
   -12.6 % at ss_hot, code 7, with about 40 fF on each side. Neither
   divider gained enough for its load on the tank and its larger spread
   under mismatch, so the design keeps the full-swing matched replica and
   the row stands open.

Half-swing replica's mismatch window still set by the sign
   With the half-swing replica and K = 4.534, codes 7 and 0 read -1.95 %
   and +2.41 % on average over 20 mismatch samples at tt, and each code
   moved by 0.93 to 1.10 % (one sigma), more than with the full-swing
   replica because the reading is about half as large. Each sample's worst
   code fell on one side or the other, so the 3 sigma window of the 20
   figures came to -8.07 % to +10.13 % (det bench at tt with 20 samples,
   core, mirror and bank extracted). The half-swing replica was not kept.

Bank mode changes
-----------------

Bank step down took 20 ns
   After the wake-charge repair, the modes bench gave 100 % the wrong way
   at ss_cold and 2.25 % at tt (core, mirror and bank extracted). On the
   step from code 7 to 0 the NAND held each switch on for up to 13 ns,
   and the ends then rose to the off level through the 18 kohm bias
   resistors alone, so the step took about 20 ns and the next one settled
   the wrong way. MLA now joins A to GB while G is high, and MB<u>U, an
   lvt follower of 2 by 0.5 um, lifts GB and both ends through MLA and the
   still closed switch. The NAND's devices are 2 by 0.5 um, so that G moves
   its 0.16 pF in about half a nanosecond. The same bench now gives
   0.070 % at tt and 0.060 % at ss_cold, with no lost cycle.

Late enable fall lifted TP at power-down
   A first cut kept ENL high for about 9 ns after EN fell (a second RC
   stage and a NAND), so that the units stayed on while the tank rang
   down. In the stress bench at ff_hot (extracted) TP then reached
   2.335 V in the run from code 7: the units were lifted after the tail
   had turned off, and the lift's charge went through the MIMs into a tank
   that nothing held at VDD. ENL falls with EN again, and the fast lift now
   ends within the tail's 5 ns turn-off while the core still holds the
   common mode. TP peaks at 2.106 V in the same run, against 1.988 V from
   code 0.

Long hold left the switch half on
   With the hold pfet MK<u>P at 0.42 by 1.5 um, the modes bench at
   ss_cold lost one divider cycle (extracted). The lift raised the ends to
   the off level within about 3 ns, but G stayed high for about 14 ns,
   and with about 0.55 V from gate to ends the switch sat in its lossy
   region: the tank fell from 1.11 to 0.79 V peak 14 ns after the step from
   code 7 to 0. MK<u>P is now 1 by 0.5 um, and XD rises about 2 ns
   after X.

Bank track short of a moved drop
   LVS of the bank failed twice with a net split in two (ED, then GB of
   every unit). The channel router moves a drop sideways where it would
   meet a rise, but the track had been cut to the span of the pins, so
   a drop moved past the track's end landed on its own via pad alone.
   The router now stretches the track to the moved drop.

Bank DRC with 0.4 um logic
   With the NAND and the lift at 2 by 0.4 um, the bank's DRC found 140
   met2 spacing errors (m2.2) and 35 met1 areas under the minimum (m1.6)
   in the logic rows. At 0.4 um the drain and source columns stand
   0.345 um from the gate's, and their via pads come closer than 0.14 um.
   The devices are 2 by 0.5 um, as the rest of the logic.

Bank devices above the supply at ff_hot
   With the mode-change repair the stress bench (core, mirror and bank
   extracted) gives 2.246 V at ff_hot, drain to source of MH6N0 at
   101.35 ns, just after the step from code 7 to 0, and 2.215 V on the
   switch MS6. The lift through the closed switch kicks G above VDD while
   only MH<u>P1 holds it, and XH, which floats while the unit is on, sits
   below VSS after XD's fall. At ss_cold the bank's worst is 1.906 V.
   The figure is open.

Switch ends below -0.1 V at the second wake at ss_cold
   The same bench gives -0.126 V on B0 at 75.7 ns at ss_cold, in the run
   from code 7, when ENL turns the units on after the second wake. The
   ends reach VL while the tank's common mode is still falling, so ENL's
   3 to 5 ns delay looks short at ss_cold. The figure is open.

Bank sides unequal at code 0 after the lift repair
   The bank's own configuration (extracted) gives bank_side_diff 0.534 %
   at ff_hot and 0.479 % at tt, against 0.09 % before: at code 0 TN
   carries 1167.9 fF and TP 1162.3 fF at tt, while codes 3 and 7 stay
   within 0.07 %. MLA's source and gate now sit on GB and G while MLB's
   stay on VL and GE, so the off cell's two ends no longer see the same
   devices and wiring. The row is open.
