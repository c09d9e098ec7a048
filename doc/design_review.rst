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
       the tail current. KICK follows the drain switch's gate through a
       delay (V2).
     - wake at every corner prints the tail current at KICK as a share of
       its settled value.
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
       switch's gate through a 270 fF delay, so the tail has settled at
       KICK. A transmission gate feeds NB. The wake bench runs to 200 ns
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
       is high and 0 V in power-down. The largest voltage across any device
       that the tank reaches is 1.88 V at ff_hot (stress bench, core, mirror
       and bank extracted).
     - Project row stress_max (stress bench, at most 1.98 V at every
       corner): codes 0, 1 and 7, gate-drain, gate-source and drain-source
       of the core pairs, the bank switches and their bias switches, the
       buffer input stages and the detector followers.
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
