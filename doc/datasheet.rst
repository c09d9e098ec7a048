Towlo datasheet
===============

Towlo is a 2.4 GHz LC oscillator hard macro on SKY130 for the clock PLL of a
processor. A 2 nH coil resonates with a switched MIM bank and the core's own
capacitance, and a complementary cross-coupled pair cancels the tank's loss.
You tune it with a 3-bit code in steps of 2.0 to 3.1 %, power it down between
bursts and wake it within 100 ns of the enable edge. In test mode a counter
checks the divided clock against limits that you set, so that a production
tester reads the frequency at a digital pin and the amplitude at two DC pins,
without an RF probe.

Each figure below names its source: the extracted layout (the core, the tail
mirror and the bank are drawn and simulated from their extracted netlists,
with the buffers, detector and divider as schematics), the schematic, or the
Verilog-A model. Unless a line says otherwise, figures come from
``signoff run signoff/towlo.toml`` in the CI run of commit 6346320 (a clean
clone, ``.ci/run``), at the corners in Operating conditions.

Block diagram
-------------

::

   IBIAS  EN                        CODE[2:0]
     |    |                             |
   +-v----v-------+   NB       +--------v-----+
   | towlo_mirror |----------->| towlo_bank   |     coil, about 2 nH
   +------+-------+   KICK     +---+------+---+     (outside the core)
          | TAIL       |           |      |              |
   +------v-------+    |     TP ===+======+==============+== TN
   | towlo_core   |<---+      |                 |
   +--------------+      +----v---------+  +----v-------+
                         | towlo_buf x2 |  | towlo_det  |--> VDETP, VDETN
                         +--+-------+---+  +------------+
                            |       +--> CLKP, CLKN
             +--------------v----------------------+
             | towlo_div16: CML latch pair, TSPC x3 |--> CLKDIV
             +--------------+----------------------+
                            | DIVCLK
   REFCLK TM WIN LO HI --> towlo_selftest --> PASS

Pins
----

============  ======  ==============  =================================================
Pin           Dir     Level           Function
============  ======  ==============  =================================================
VDD, VSS      supply  1.62 to 1.98 V  one supply for the analog blocks and the logic
IBIAS         in      100 uA sunk     bias reference, flows in every mode
EN            in      CMOS            1 runs, 0 powers down; the rising edge starts it
CODE[2:0]     in      CMOS            tuning code, 0 fastest, 7 slowest
REFCLK        in      CMOS, 100 MHz   time base of the self-test
TM            in      CMOS            1 runs one self-test, 0 resets it and clears PASS
WIN[1:0]      in      CMOS            window of 16, 256, 4096 or 65536 REFCLK cycles
LO[16:0]      in      CMOS            lowest count that passes, inclusive
HI[16:0]      in      CMOS            highest count that passes, inclusive
CLKP, CLKN    out     CMOS, f_osc     buffered tank clock, rated for 50 fF each
CLKDIV        out     CMOS, f_osc/16  divided clock, rated for 100 fF
VDETP, VDETN  out     DC              detector and its replica, 10 pF and 1 Mohm each
PASS          out     CMOS            1 when the last window's count lay in LO..HI
============  ======  ==============  =================================================

Operating conditions
--------------------

==========  =======  ======  ============  ========================
Corner      Process  VDD     Temperature   Resistors and capacitors
==========  =======  ======  ============  ========================
tt          tt       1.80 V  27 C          typical
ss_hot      ss       1.62 V  85 C          high
ss_cold     ss       1.62 V  -40 C         high
ff_hot      ff       1.98 V  85 C          low
==========  =======  ======  ============  ========================

Every figure holds from -40 to 85 C. The crossing corners (process, supply
and passives pulled apart) and the mismatch runs are described in the
document on crossings.

Electrical characteristics
--------------------------

Minimum and maximum are over the four corners, typical is tt.

========================================================================  =======  =======  =======  =======  ==========
Parameter                                                                 Min      Typ      Max      Unit     Source
========================================================================  =======  =======  =======  =======  ==========
Tank frequency, code 0                                                    2.582    2.630    2.656    GHz      extracted
Tank frequency, code 7                                                    2.124    2.200    2.259    GHz      extracted
Frequency step between adjacent codes                                     2.06              3.25     %        extracted
Nearest code to 2.40 GHz, error                                           0.30     0.79     1.13     %        extracted
Differential swing, least over the codes                                  1.60     2.07     2.22     V pp     extracted
Wake-up, enable edge to the first 90 % of final amplitude, codes 0 and 7  4.86     5.45     6.86     ns       extracted
Second wake after EN low for 20 ns                                                 4.41     5.35     ns       extracted
Supply power, running                                                              10.45             mW       extracted
Power-down current, IBIAS excluded, ff_hot                                                  3.31     uA       extracted
Detector error at codes 0, 3 and 7 (missed)                               -16.32   +3.25    +7.71    %        extracted
Detector error under mismatch (missed)                                    -9.39             +12.16   %        extracted
Phase noise at 1 MHz offset, Leeson estimate                              -124.6   -122.0   -120.3   dBc/Hz   extracted
Start-up loop gain at code 7                                              2.71     4.38     4.61              extracted
Self-biased buffer phase margin                                           68.6     86.2     93.2     deg      schematic
Self-biased buffer bias start-up                                                   21.9     31.6     ns       schematic
Largest terminal voltage, tank side (missed)                              1.906             2.246    V        extracted
Divided-clock ratio                                                                16                         extracted
Model frequency against the transistors, worst code                       -0.15    +0.19    +0.30    %        model
========================================================================  =======  =======  =======  =======  ==========

"Extracted" means that the core, the tail mirror and the bank were simulated
from their extracted layouts (capacitance only), with the buffers, detector
and divider as schematics and estimated routes between the blocks. The
second wake, the detector under mismatch and the mode changes were run at
tt and ss_cold only (the detector's mismatch at tt), the supply power at tt,
the power-down current at ff_hot and the terminal voltages at ff_hot and
ss_cold, as the specification or the stress bench sets them. The model row
compares the model with the transistors at codes 0, 3 and 7 at each corner.

Four rows are missed and open. The detector reads 16 % low at ss_hot, code
7, and its mismatch window reads wide (see Amplitude detector). The largest terminal voltage of a tank-side
device is 2.246 V at ff_hot, across the drain and source of a bank unit's
gate driver at a 7 to 0 code step, and the tank itself reaches 2.106 V
after EN falls at code 7 at ff_hot; at ss_cold it is 1.906 V. A bank
switch end dips to -0.126 V at ss_cold at a second wake. Treat 1.98 V
at ff as beyond what this release has shown to be safe for repeated code
steps and power-downs.

Tuning
------

Frequency falls at every code step at every corner, and some code lies
within 2 % of 2.40 GHz at each corner (1.13 % at worst). A code change moves the frequency the
right way within a few cycles: the largest move the wrong way after a step
is 0.07 % (modes bench, tt), and the divider neither loses nor
gains a tank cycle through the steps. A unit that turns off is held on
until its switch ends have been lifted, and a unit that turns on is pulled
down before its switch closes, so a step only adds or only removes
capacitance.

.. image:: img/datasheet_tune.png

Frequency against code at the four corners (tune bench, extracted core,
mirror and bank, ``make datasheet-plots`` on commit b06847f). The curves
were drawn before the bank, mirror and detector repairs of commit 6346320;
the table above gives the present figures.

Power-down and wake-up
----------------------

With EN low the tail mirror's gate line NB is pulled to VSS, the buffers and
the detector are cut off, the divider is held in reset and both clocks of the
self-test logic are gated at their roots, so REFCLK may keep running. IBIAS
still flows into the mirror's diode and is not counted in the power-down
current. The power-down current, 3.31 uA at ff_hot, includes the routed
self-test logic as the kit's cell netlist, which draws about 0.06 uA there
in the kit's SPICE models. Note that the kit's Liberty view puts the same
netlist's leakage at about 2.2 uA (ff_100C_1v95). The figure here rests on
the SPICE models, and by the Liberty figure the macro would draw about
5.5 uA at 100 C.

The rising edge of EN closes the tail's drain switch and the switch from the
diode to NB. In power-down the tank rests at VDD, and the tail pulls its
common mode down to the running level within about a nanosecond. That step
reaches the differential mode through the tank's designed asymmetry, a 15 fF
MIM that loads TP alone while KICK is low, and seeds the oscillation at a
few tenths of a millivolt within 1 ns of the edge. The bank's units stay
off until a delayed enable a few nanoseconds later, so that the step does
not pull their switch ends below VSS, and then join the tank. The envelope
first reaches 90 % of its final value 6.86 ns after the enable edge at the
slowest corner (ss_hot, code 0), against the 100 ns that a PLL's wake budget
allows. This first crossing is read at codes 0 and 7. Until the units have
joined, the tank runs near code 0's frequency and amplitude. At a middle
code (codes 4 and 5 at ss_cold, code 4 at ss_hot, in a run of the whole
macro with the core, mirror and bank extracted, outside CI) the envelope
falls back below 90 % after its first crossing, and the tank holds 90 % of its
amplitude and runs at its own code's frequency only once the bank's units
have joined. At ss_hot, code 7, the envelope is within 0.1 % of its final
value about 45 ns after EN (wake bench in a 200 ns run under ``signoff sim`` on commit
5350557, core, mirror and bank extracted, before the bank's turn-off lift). A tank balanced in the bench, with an equal MIM from KICK to TN,
still starts from each part's own mismatch: 4.97 to 6.27 ns at ss_hot,
code 7, over 10 mismatch samples. KICK rises about 15 ns after EN, once the
tail current has settled, and releases the detector's output clamps. A
second wake after EN has been low for 20 ns takes 5.35 ns. Keep EN high
for the whole burst; a new burst needs only the enable edge.

When EN falls, the tail switch turns off over about 5 ns, so the tank's
swing decays before its common mode returns to VDD. The bank's units turn
off with EN, and at ff_hot, code 7, the tank still peaks at 2.106 V after
the edge (open, see Electrical characteristics).

.. image:: img/datasheet_wake.png

Envelope of the differential tank voltage from the enable edge, codes 0 and
7, at tt and at ss_hot (wake bench, extracted core, mirror and bank,
``make datasheet-plots`` on commit b06847f, when the wake bench still
stepped at 2 ps and before the bank's units were gated by a delayed
enable).

Amplitude detector
------------------

VDETP is held by two low-Vt NMOS followers from TP and TN on one node, and
VDETN by a replica of them (two exact copies at the same current density)
whose gates sit at the tank's common mode. Their difference, times
K = 2.659, reads the tank's peak differential amplitude. K is fixed once at
tt, centring codes 7 and 0 there (det bench, core, mirror and bank
extracted), and never trimmed per part. Read both pins with a DC meter
after the tank has run for at least 200 ns at the code of interest.

The reading holds within 10 % at tt (-3.2 to +3.3 %), ss_cold (+1.1 to
+7.7 %) and ff_hot (-8.1 to -1.9 %), but not at ss_hot, where code 7 reads
16.3 % low. The followers hold the peak less a nearly constant 0.13 to
0.15 V, and at ss_hot, code 7, where the tank swings least and runs
hottest, that deficit weighs most. Under mismatch each code moves by 0.56
to 0.69 % (one sigma, 20 samples at tt); the 3 sigma window of each
sample's worst code reads -9.4 to +12.2 % because that worst code flips
between code 7 and code 0, which lie either side of zero at tt.

.. image:: img/datasheet_det.png

Detector reading against the tank's peak amplitude at codes 0, 3 and 7 and
the four corners (det bench, extracted core, mirror and bank, schematic
detector, ``make datasheet-plots`` on commit b06847f, with the replica
that the present design has replaced; the text above gives the present
figures).

Self-test
---------

Raise TM with EN high to run one self-test. The logic waits 16 REFCLK
cycles, counts CLKDIV edges for the window that WIN selects, waits 8 more
cycles and then sets PASS if the count lies between LO and HI, both
inclusive. PASS holds until TM falls, and TM low resets the logic. A missing
CLKDIV gives a count of 0 and never hangs the test.

The count for a tank frequency f_osc and a window of N REFCLK cycles is

   count = f_osc N / (16 x 100 MHz), within one count.

To pass every part whose frequency lies between f_low and f_high, choose
the longest window that your test time allows and set LO = floor(f_low N /
1.6 GHz) and HI = ceil(f_high N / 1.6 GHz). A part up to one count outside
the band can then pass as well. To fail every part outside the band, move
each limit one count inwards, and a part up to one count inside it can fail
instead. With the 16-cycle window one
count is 100 MHz of tank frequency, so use it only as a go/no-go check. The
4096-cycle window resolves 0.4 MHz in 41 us.

================  =====  ==============  ======================
WIN[1:0]          N      Window          One count in f_osc
================  =====  ==============  ======================
0                 16     160 ns          100 MHz
1                 256    2.56 us         6.25 MHz
2                 4096   41 us           391 kHz
3                 65536  655 us          24.4 kHz
================  =====  ==============  ======================

The whole circuit on transistors, with the logic in co-simulation, passes
the 16-cycle self-test at code 3 with LO = 20 and HI = 28 at every corner
(top bench). The logic bench runs the logic on the model's divided clock at
codes 0, 3 and 7 with windows of 16 and 256 cycles, and checks PASS with the
limits at the count and one count outside it: 0 failed checks,
including the Icarus reset test, which fails on any unknown output.

The long windows run through the model's divided clock and the logic at
code 3 with the tt fit (``make long-windows`` on commit c9bf559, model):

=========  ===============  ============  =========  ====  ==========
Window     Predicted count  LO, HI        Count      PASS  Run time
=========  ===============  ============  =========  ====  ==========
4096       6187.74          6187, 6188    6188       1     52 s
65536      99003.83         99003, 99004  99004      1     817 s
=========  ===============  ============  =========  ====  ==========

The predicted count comes from the model's divided clock at code 3
(151.07 MHz), and the limits are the narrowest pair that holds every count
within one of it. The run time is the wall-clock time of one ngspice run on
one core, with the logic in co-simulation.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate:
a Leeson figure from the tank's noise current in a .noise run at the
operating point and the coil's Q. It reads -120.3 dBc/Hz at 1 MHz offset at
the worst corner (pnoise bench, extracted core, mirror and bank). Treat it as
an estimate and not a measurement.

Coil
----

The coil is a three-turn met5 spiral, 296 um outside, kept outside the drawn
core as a generated lumped model with skin-effect, oxide, substrate and eddy
branches. The kit states no substrate resistivity, so the model uses
14.8 ohm-cm, fitted to the substrate branches of the kit's own inductor
models. The generated model gives a differential inductance of 2.015 nH and
a Q of 10.1 at 2.4 GHz, with its self-resonance at 7.33 GHz (typical metal,
27 C, ``make datasheet-plots`` on commit b06847f, model).

.. image:: img/datasheet_coil.png

Differential L and Q of the coil model from 0.5 to 10 GHz.

Verilog-A model
---------------

``model/towlo_osc.va`` holds two modules for system simulation. towlo_osc is
the tank and core: the coil as series L and R with its own capacitance
across them, the bank as a fixed capacitance plus one equal unit per code,
and the active part as a tanh current with a linear loss and a capacitance
that grows with the voltage. towlo_divclk gives the divided clock from a
phase that it integrates at the tank's frequency over 16, so that long
windows step at 150 MHz and not at 2.4 GHz. Compile it with OpenVAF
(``make model``). A deck that uses towlo_divclk must skip the operating
point (``uic``), because its phase node has no DC path.

The model bench fits it at each corner from block runs: the coil's
admittance, the active part driven by a sine at six amplitudes without its
tank, and the bank at each code. It then runs the model and, in runs of its
own, the transistors at codes 0, 3 and 7. The model is within 0.30 % of
the transistors at those codes at every corner (the CI run of commit
6346320, model against extracted transistors). The defaults in the file are the tt fit.

Logic implementation
--------------------

The self-test logic is synthesised and routed on sky130_fd_sc_hd by the
kit's stock OpenROAD flow (``flow/run_flow.py``), with REFCLK at 100 MHz and
CLKDIV constrained at 200 MHz, above the fastest divided clock at any corner
(169 MHz). The routed logic has no routing or antenna violation, and its worst slack with a 5 % derate is 0.29 ns at the slow corner (ss, 1.60 V, both -40 C and 100 C views) and 0.21 ns at the fast corner (ff, 1.95 V), from 354 kit cells with devices (39 of them port buffers that the flow adds).

Layout
------

.. image:: img/towlo_core.png

The core's cross-coupled pairs in common centroid with dummies. The mirror
and bank pictures are in the README.
