Design review
=============

Each finding below came from reading the plan, before design work, and was
worked through a concrete failing case. The table keeps the case, its
severity, the fix that the design carries, and the bench or test that covers
it. Figures in the failing cases are the reviews' hand calculations
from the plan, not simulation results; the covering benches' figures are in
the README's results table. Rows R1 to R7 are the first review of the plan; rows C1 to C4 are a
second review, which was also done by reading only and was then checked in
simulation as listed.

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
     - The PMOS pair is pfet_01v8 at L = 0.15 um and the NMOS pair
       nfet_01v8_lvt. At ss_cold the first sizing (2 x 72 and 2 x 32 um per
       side) still did not start, so both pairs were doubled (see the
       failure notes).
     - Every bench that holds the core; tune and wake at ss_cold.
   * - R2
     - REFCLK runs in power-down and would clock 20 to 25 flops at about
       2.5 uA each at ff_hot, ten times the 5 uA limit.
     - fatal
     - Both logic clocks are gated at their roots by sky130_fd_sc_hd__and2_1
       cells with EN and TM. No latch clock gate is used.
     - pd at ff_hot with REFCLK at 100 MHz. The logic's own leakage joins
       that bench once the flow gives a kit-cell netlist (pending item
       pd_logic_netlist).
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
     - The planted fault tail_gate_vss on main_tt (PASS = 0, no divided
       clock); silent at every corner and under 20 mismatch samples.
   * - R5
     - NB carries about 3 pF charged only by IBIAS, so a KICK at 10 ns lands
       on an unbiased core and the start rests on solver noise.
     - serious
     - KICK rises when a tenth-size copy of the diode, against a weak long
       PMOS, sees NB within about a tenth of its settled level.
     - wake at every corner prints NB and the tail current at KICK.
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
     - Project row tune_monotonic at every corner. The model's comparison at
       all eight codes waits for the model (pending model_freq).
   * - C4
     - Detector accuracy was judged at code 3 only, while the error grows at
       code 7.
     - serious
     - det runs codes 0, 3 and 7 from their own enable edges and prints the
       signed error of largest magnitude, with the one scale factor from the
       tt run at code 3. The mismatch samples run all three codes.
     - det_corners and det_mismatch.
