Design review
=============

Each finding below came from reading the plan, before design work, and was
worked through a concrete failing case. The table keeps the case, its
severity, the fix that the design carries, and the bench or test that covers
it. Figures in the failing cases are the reviews' hand calculations
from the plan, not simulation results; the covering benches' figures are in
the README's results table. Rows R1 to R7 are the first review of the plan; rows C1 to C4 are a
second review, which was also done by reading only and was then checked in
simulation as listed. Rows V1 to V7 are a third review, of the whole
circuit, made by running the project's benches at corners that CI does not
run and by reading the netlists; their failing cases are simulation results.
Rows L1 to L5 are the review of the plan's later work, by hand and with
small decks of kit devices. Rows W1 to W13 are a review of the drawn
circuit (netlists, layout scripts, extracted netlists, benches and
waveforms, with short runs at single corners); their failing cases are
simulation results or readings of the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PMOS pair as pfet_01v8_lvt at L = 0.15 um has no model bin, so
       every deck with the core fails; at 0.35 um its gate capacitance pulls
       code 0 below the 2 % window.
     - fatal
     - The PMOS pair was first pfet_01v8 at L = 0.15 um. That device's
       threshold is 0.93 V at ss and -40 C, and the loop gain at code 7 was
       1.24 there (V2). The second half of the finding did not hold: the
       pair is now pfet_01v8_lvt at L = 0.35 um (0.60 V), and its gate
       capacitance was traded against the fixed MIM, so the band still
       holds 2.40 GHz.
     - Every bench that holds the core; start_gain and wake_100ns at every
       corner.
   * - R2
     - REFCLK runs in power-down and would clock 20 to 25 flops at about
       2.5 uA each at ff_hot, ten times the 5 uA limit.
     - fatal
     - Both logic clocks are gated at their roots by sky130_fd_sc_hd__and2_1
       cells with EN and TM. No latch clock gate is used.
     - pd at ff_hot with REFCLK at 100 MHz and the routed logic as the
       kit's cell netlist from the stock flow, so its leakage is simulated.
   * - R3
     - In power-down the tank rests near VDD, so the detector's followers
       would feed the 1 MOhm pin loads (about 3 uA), and the pins would start
       high after wake.
     - fatal
     - A PMOS header cut by EN feeds the follower and replica drains, and
       both outputs are clamped to VSS until KICK.
     - pd at ff_hot with the pin loads; det from an EN edge at every corner.
   * - R4
     - With a silent tank a current-mode divide-by-2 can run as a ring and
       count about 24, so PASS could be 1 with no oscillation.
     - serious
     - The latch's clock pair is skewed (hold device eight times the track
       device) and a standing current stays in the hold pair, so a mid-rail
       clock leaves both latches static.
     - The planted fault mirror_enable_vss on main_tt (PASS = 0, no divided
       clock); silent at every corner and under 20 mismatch samples.
   * - R5
     - NB carries about 3 pF charged only by IBIAS, so a KICK at 10 ns lands
       on an unbiased core and the start rests on solver noise.
     - serious
     - The tail device's gate now stays on the diode node through
       power-down, and EN switches its drain, so NB's charge no longer sets
       the tail current. The start does not wait for KICK: the enable edge's
       common-mode step reaches the differential mode through the kick MIM
       on TP and seeds the tank (W3). KICK follows the drain switch's gate
       through a delay and releases the detector's clamps once the tail has
       settled (V2).
     - wake at every corner prints the tail current at KICK as a share of
       its settled value; wake_balanced under mismatch.
   * - R6
     - At ss_hot and code 7 the tank's parallel resistance falls to 110 to
       130 ohm, and a 2.8 mA tail leaves too little swing.
     - serious
     - Tail 3.4 mA (34:1). The coil model writes its metal resistance from the
       kit's met5 sheet resistance and temperature coefficient.
     - tune at ss_hot (swing_min_vpp).
   * - R7
     - The plan's CPU budget did not add up.
     - serious
     - tune sweeps the codes from their own enable edges in one deck, det
       runs three codes in one deck, and the fault is aimed at the
       single-corner main_tt row.
     - CI's log of the sign-off run.
   * - C1
     - With the latches static, the AC-coupled converter rests at its own trip
       point, so the first TSPC stage sees a mid-rail clock and its loop can
       ring; a 16-cycle window could count 24 on a dead oscillator.
     - serious
     - The converter's second stage has its trip point below the first
       stage's rest level, so a static latch leaves the TSPC clock at VDD.
       Weak keepers hold every TSPC node while the clock rests.
     - Project rows silent_no_divclk (every corner) and
       silent_no_divclk_mismatch (20 samples at tt).
   * - C2
     - EN did not reset the self-test, so a window could open while the tank
       was still waking, and a window chopped by EN could resume.
     - serious
     - Both domains are reset while EN or TM is low. After release the
       REFCLK side waits 16 cycles before it opens the window.
     - The Icarus bench in tests/logic runs both sequences (TM high before
       EN, and EN falling mid-window); the top bench uses the first.
   * - C3
     - Swapped bank bits 0 and 1 give non-monotonic tuning that no row
       catches.
     - serious
     - The tune bench counts every step from code 0 to 7 at which the
       frequency does not fall.
     - Project row tune_monotonic at every corner, and model_freq, which
       compares the model's binary-weighted bank with the transistors at all
       eight codes. The planted fault bank_decoder_slip (unit 3 read from
       CODE1) fails bank_step_min (CI run of ffb463e, extracted bank). Applied
       by hand to commit 18faa91, it moved model_freq to 2.58 % at tt
       (model bench, model against extracted transistors).
   * - C4
     - Detector accuracy was judged at code 3 only, while the error grows at
       code 7.
     - serious
     - det runs codes 0, 3 and 7 from their own enable edges and prints the
       signed error of largest magnitude, with the one scale factor from the
       tt run at code 3. The mismatch samples run all three codes.
     - det_corners and det_mismatch.
   * - V1
     - At ss, 1.62 V, -40 C with resistors and capacitors low, the tank ran
       at 2.509 GHz (code 3, 3.05 V pp) but CLKDIV never toggled and PASS
       was 0. The div bench took its frequency range from a table keyed on
       the supply and temperature, so it never tried that band.
     - serious
     - The tank buffer's output inverter had its trip point below the rest
       level of its input stage, so the clocks rested at 0.56 V at ss_cold
       and starved the latches' clocked tail. Its NMOS is now a third of
       the PMOS (2.7 um against 8 um, low Vt), and the clocks rest near
       mid-rail. The latch's hold tail carries 0.15 mA, and the converter's
       feedback resistor is about 200 kohm for 60 degrees of loop margin.
       The div bench drives one range at every corner, 1.8 and 3.0 GHz at
       0.30 and 0.40 V per side, beyond the tank's 2.12 to 2.70 GHz and a
       quarter below its smallest swings.
     - Row divide_by_16 at every corner and, through ``make crossings``, at
       the five crossings (16.0000 at each); silent_no_divclk and
       silent_no_divclk_mismatch; top_ratio and main_corners (the top bench
       at ss_cold_rclow gives PASS = 1 and ratio 16 in the crossing run).
   * - V2
     - At ss_cold, code 7, the small-signal loop gain was about 1.1 and
       KICK fired with the tail at 15 % of its settled current (wake
       85.0 ns). NB's nfet pass switch had 0.05 V of overdrive, so NB and
       the amplitude still moved after the wake bench's 130 ns.
     - serious
     - The PMOS pair became pfet_01v8_lvt at L = 0.35 um and both pairs
       grew (R1). The tail is switched at its drain and KICK follows that
       switch's gate through a 400 fF delay, so the tail has settled when
       KICK releases the detector's clamps; the enable edge itself starts
       the tank (W3). A transmission gate feeds NB. The wake bench runs to 200 ns
       and takes the final amplitude only when its last two 10 ns windows
       agree within 1 %.
     - Project row start_gain (startup bench, loop gain at code 7, at least
       2) at every corner and at the five crossings (``make crossings``);
       wake_100ns, whose log gives the tail current at KICK as a share of
       its settled value at every corner.
   * - V3
     - The eddy-loop comment said that the loop overstates the coil's loss.
       In the generated netlist it adds 0.022 ohm to the winding's 2.30 ohm
       at 2.4 GHz, because Eq. 15 of the eddy reference gives omega L_sub of
       about 17 R_sub, while its Eq. 7 assumes R_sub far above omega L_sub.
     - minor
     - The comment in the coil generator is corrected, the generator prints
       the reflected resistance (r_eddy_ohm) and the winding's (r_s_ohm),
       and the note on the reference is in the coil's documentation. The
       pending row coil_eddy_factor is removed, because the discrepancy is
       a note on the reference and not an unmet figure.
     - tests/test_coilgen.py (the loop against the coupled-loop formula,
       and the reflected resistance of a known loop).
   * - V4
     - With the kit's older ngspice library (libs.tech/ngspice) the coil
       netlist stops on the undefined parameter
       sw_sky130_fd_pr__res_generic_m5_rs.
     - minor
     - The README and the coil's documentation say that the coil needs the
       kit's combined library (libs.tech/combined/sky130.lib.spice), which
       xschem and the sign-off load. Both libraries were run on the coil
       alone: the older one stops as described, the combined one runs.
     - Every bench that holds the coil, through the sign-off's library.
   * - V5
     - An off bank switch had its gate at 0 V and its drain and source at
       VDD plus about 96 % of the tank's swing: node A0 reached 2.61 V at
       ff_hot, code 0, across a 1.8 V device.
     - serious
     - An off switch's drain and source are biased through 20 um of
       res_high_po to CM, a tap of the tank's common mode (40 um of
       res_high_po from each side), by an nfet_01v8 with the decoder's off
       level on its gate. An on switch's ends go to VL, about 0.1 V while EN
       is high and 0 V in power-down. The tap was later replaced by an lvt
       follower from VDD (W1). The 1.88 V first given here came from
       a settled window that saw no enable edge; W1 and W2 replace it.
     - Project row stress_max (stress bench, at most 1.98 V, ff_hot and
       ss_cold): codes 0 and 7 through both enable edges and a code step,
       all six terminal pairs of the tank-side devices (W2).
   * - V6
     - A code step broke before it made: at tt, code 3 to 4 moved the
       frequency from 2.401 to 2.529 GHz for 4 ns (5.3 % the wrong way)
       before it settled at 2.340 GHz.
     - serious
     - The bank is seven equal units behind a thermometer decoder, so a step
       only adds or only removes units, and a unit that turns on only adds
       capacitance. At ss, -40 C a step from 0 to 7 first left six switches
       half on for several nanoseconds while their ends discharged through
       18 kohm, the tank fell from 1.35 to 0.49 V and the divider lost seven
       cycles. Each unit now has pull-downs from its switch's ends to VL, and
       VL is held by a flipped voltage follower that sinks the step's charge.
       The same step now dips to 0.79 V and loses no cycle, with at most
       0.64 % the wrong way (modes bench at ss_cold, core, mirror and bank
       extracted).
     - Project row mode_wrong_way (modes bench at tt and ss_cold: steps 3
       to 4, 4 to 0, 0 to 7, 7 to 0 and 0 to 3 while running, at most 1 %
       the wrong way), with mode_div_lost, mode_rewake and mode_pass_rule
       from the same run.
   * - V7
     - The top bench's count over the 16-cycle window reads 25.6 for a
       divide-by-15 and 22.6 for a divide-by-17 at 2.40 GHz, both inside LO
       20 and HI 28, so PASS alone cannot see a wrong ratio. The printed
       ratio was not judged and its measures could fail silently.
     - serious
     - The top bench counts 80 tank periods from the first divided edge of
       its five-period window, so both clocks share one window, and prints
       the ratio as 0 when either clock is missing.
     - Project row top_ratio (15.9 to 16.1) at every corner, and the
       planted fault divclk_open (the divider's output left off CLKDIV),
       which that row must catch.
   * - L1
     - Dropping the tail's gate with EN for lower leakage leaves only IBIAS
       to charge about 2.7 pF: the tail reaches 90 % 19.1 ns after EN at tt
       and 27.1 ns at ss_cold, and the seeding step stretches over 10 to
       25 ns.
     - serious
     - The tail's gate stays on the diode. The second drain switch in
       series that the plan adds for power-down leakage is not built yet.
     - wake and mirror_kick_share at every corner; pd at ff_hot.
   * - L2
     - A logic header that cuts only while EN and TM are both low stays on
       in the pd bench, and flops powered up with reset released can land
       in DONE with PASS high.
     - serious
     - Not built yet: the logic has no header, so the case cannot arise in
       the present design. The plan's header, reset delay and PASS clamp
       come with the power-down work.
     - None yet.
   * - L3
     - The wake charge that the bank's on-state low level must return was
       given as 2 pC; it is 3.0 pC at tt, up to 4.3 pC at ss_cold, and about
       9 pC with the second band's cells.
     - serious
     - The units stay off until a delayed enable, so the charge no longer
       depends on the number of units (W1).
     - switch_end_min and stress_max (W1, W2).
   * - L4
     - With six cells in the second band, its code 7 lands near 2.07 GHz in
       silicon at ff_hot, 3.5 % from 2.00 GHz.
     - serious
     - Eight cells, in the second band's work, which is not built yet.
     - The pending row bank_second_band.
   * - L5
     - The plan's CPU table summed to about 306 CPU-minutes with faults,
       against the 200 that a 2-core machine allows within CI's limit.
     - serious
     - det runs its three codes in one 270 ns transient at a 20 ps step,
       tune steps at 10 ps, wake runs to 120 ns, the model compares codes
       0, 3 and 7, stress runs at two corners, and the divclk_open fault
       aims at main_tt.
     - CI's wall time and CPU-minutes, in the pending row ci_time until
       both hold.
   * - W1
     - At every wake the tail pulled the tank's common mode from VDD to its
       running level within about 1 ns, and through both MIMs of every on
       cell pulled the switch ends down (about 3.0 pC at code 7 at tt), while
       VL could only sink. At ff_hot, code 7, the ends fell to -0.34 V and
       every on switch, pull-down and bias switch saw about 2.30 V.
     - serious
     - The bank's code is gated by a delayed enable, so no unit is on while
       the common mode falls, whatever the number of units. On turn-off the
       switch stays on until its ends have left the low level, and an lvt
       follower from VDD sets the off level. A unit
       that turns off is lifted through MLA and its still-closed switch, so
       a code step finishes within a few nanoseconds.
     - Project rows switch_end_min (at least -0.1 V) and stress_max in the
       stress bench at ff_hot and ss_cold, through both enable edges and
       both code steps. In the CI
       run of commit 6346320 the ends stay at or above +0.003 V at ff_hot
       but dip to -0.126 V at ss_cold at the second wake, and a unit's gate
       driver sees 2.246 V drain to source at ff_hot at the 7 to 0 step:
       both rows stand open in the pending list. mode_wrong_way reads
       0.07 % (modes bench at tt and ss_cold).
   * - W2
     - The stress figure was taken over 100 to 115 ns after a single rising
       EN, with gate-drain, gate-source and drain-source terms only, so it
       saw neither enable edge nor a code step. At the power-down edge TP
       rose to 2.066 V.
     - serious
     - The stress bench runs from t = 0 through EN rising, falling and
       rising again and a code step, codes 0 and 7, with all six terminal
       pairs, and prints the worst device, term and time. The tank-side
       devices are judged; the tank buffers are reported beside them. The
       tail now turns off over about 5 ns (ME4N 0.42 by 1 um), which took
       the power-down overshoot from 2.061 to 1.987 V at ff_hot, code 0.
     - Project row stress_max at ff_hot and ss_cold in CI; ff at 1.98 V and
       -40 C by hand (crossings document). In the CI
       run of commit 6346320: 2.246 V at ff_hot (open, see W1; the tank
       itself reaches 1.988 V running at code 0 and 2.106 V after EN falls
       at code 7) and 1.906 V at ss_cold; by hand at ff and -40 C, 2.312 V.
   * - W3
     - The notes credited the KICK edge with starting the oscillator, while
       at ss_hot KICK rose 14.8 ns after EN and the envelope had reached
       90 % at 9.75 ns. The enable edge starts it, through the tank's
       asymmetry.
     - minor
     - The notes of the core and the mirror, the datasheet and rows R5 and
       V2 now say that the enable edge starts the tank through the kick
       MIM on TP, and that KICK releases the detector's clamps once the
       tail has settled (the mirror_kick_share row guards that). A wake
       case balances the kick MIM with an equal one from KICK to TN, added
       in the bench.
     - Project rows wake_balanced (at most 100 ns) and
       wake_balanced_start (every sample starts), 10 mismatch samples at
       ss_hot. In the CI
       run of commit 6346320 every sample started and the slowest woke in
       6.27 ns.
   * - W4
     - The detector's replica was a quarter of a follower's width at 2.5
       times its current, chosen to cancel the followers' peak deficit at
       tt, so it tracked them neither in threshold nor in current density.
     - serious
     - The replica is two exact copies of the followers at the same current
       density, and K takes the peak deficit. The deficit is a near-constant
       0.13 to 0.15 V, not a fixed share of the amplitude, so no single K
       holds every corner. A half-swing replica and a crossed divider were
       tried and not kept (failures document).
     - det_corners and det_mismatch, open in the pending list with their
       figures. In the CI run of
       commit 6346320, with K = 2.659: -16.3 % at ss_hot, code 7 (within
       10 % at tt, ss_cold and ff_hot), and a mismatch window of -9.4 to
       +12.2 %, set by the worst code's sign flipping between samples while
       each code moves by 0.56 to 0.69 % (one sigma).
   * - W5
     - The post-processor took the det and wake figures from whatever codes
       it found, so a run that lost a code read as a pass.
     - serious
     - det needs codes 0, 3 and 7, wake codes 0 and 7, the balanced wake
       code 7 and tune every code, or the run fails.
     - tests/test_post.py (a det log missing each code, a duplicated code,
       a wake log without code 0, a missing waveform).
   * - W6
     - The tune swing was read while the envelope still fell at ss_hot; the
       mirror bench held TAIL at 0.3 V; the mirror's note misstated its
       fingers; benches/logic_cosim.sp was used by nothing.
     - minor
     - The envelope now settles within 45 ns at ss_hot (0.8002 V at 45 ns
       against 0.7996 V at 199 ns, code 7; wake bench in a 200 ns run on
       commit 5350557, extracted, before the bank's turn-off lift), because
       the bank no longer pulls VL at wake. The mirror bench loads TAIL from VDD as the core does.
       The diode is one finger of the tail's 16.8 um. logic_cosim.sp is
       removed.
     - tune at every corner; mirror_kick_share.
   * - W7
     - The bank's B side had six diffusion strips to A's five and heavier
       wiring: TN carried 27.7 fF (2.4 %) more than TP at code 0.
     - serious
     - The switch has 11 fingers, so each side has one outer strip, and B's
       wiring is A's mirror image. The bank bench reads both sides.
     - Project row bank_side_diff (at most 0.5 % at codes 0, 3 and 7). With
       the first repair it read 0.097 %; the turn-off lift ties MLA to GB
       and G but MLB to VL and GE, and in the CI run of commit 6346320 it
       reads 0.534 % at ff_hot, open in the pending list.
   * - W8
     - The bank's switch rings reached VSS only through the substrate, and
       the mirror's switch ring stopped 0.6 um short of the mirror's ring.
     - serious
     - Every ring and tap is tied to its supply on metal.
     - Project rows core_taps, mirror_taps and bank_taps (taps and rings off
       their supply on metal, read from the drawn GDS), and the planted
       fault mirror_ring_bridge.
   * - W9
     - The tail's 3.4 mA left the mirror through a 0.6 um met1 rail (5.8 to
       8.5 mA/um); the mirror's TAIL track and the core's VDD rail were also
       above 1 mA/um.
     - serious
     - VSS leaves the mirror on a 4.8 um met2 strap (0.71 mA/um), TAIL and
       DT tracks are 3.4 um, the core's VDD rail 4 um of met2 and its tail
       and VDD straps 3.4 um of met3, each at or below 1 mA/um with its
       width and current beside it in the script.
     - The layout scripts' notes; DRC, LVS and the drawn blocks' rows.
   * - W10
     - The NMOS quad drawn un-crossed passed DRC and LVS, since LVS merges
       parallel halves.
     - serious
     - layout/centroid.py reads each matched device's gates from the drawn
       GDS, names them by their gate and diffusion nets, and fails where two
       centroids differ by more than 0.1 um.
     - Project rows core_centroid_nmos, core_centroid_pmos and
       mirror_centroid, tests/test_centroid.py, and the planted fault
       centroid_uncrossed, which fails core_centroid_nmos at 10.4 um.
   * - W11
     - The bank's script held a left-edge channel router over a generic pin
       list.
     - minor
     - The tracks are typed per net in a table, and the script fails if two
       nets share a track or two columns meet.
     - DRC and LVS of the bank.
   * - W12
     - Magic counts the met3-met4 overlap over each MIM's capm, about
       12.7 fF of the 15.7 fF beside each unit, so the extracted band runs
       low, and a band centred on it would sit high in silicon.
     - serious
     - The fixed MIM is 2 x 12.6 um, so 2.40 GHz lies near code 3.4 as
       extracted and 3.8 with the overlap removed. The gap is a 'tool:' row
       in the pending list.
     - tune_2g40 in CI (extracted); tune once by hand with the overlap
       removed. On the bank
       before its turn-off lift, the overlap-free band ran 0.64 % (code 0)
       to 1.15 % (code 7) higher at tt, and the best error was 0.49 % at
       tt and 0.70 % at ss_hot, against 1.09 and 1.35 % as extracted.
   * - W13
     - Magic exits 0 after a Tcl error, so a failed layout script left an
       old GDS that passed.
     - serious
     - The layout rule removes the GDS first and fails on error lines in
       Magic's log. make layout-images renders every drawn block.
     - tests/test_layout_rule.py, which plants a Tcl error in a copy.
   * - D1
     - The wake, a first 90 % crossing at codes 0 and 7, was quoted as a
       hold. Middle codes fall back.
     - minor
     - README and datasheet name the crossing and its codes.
     - Pending item wake_at_own_code.
