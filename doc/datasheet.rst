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
``signoff run signoff/towlo.toml`` in the CI run of commit ffb463e (a clean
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

====================================================  =======  =======  =======  =======  ==========
Parameter                                             Min      Typ      Max      Unit     Source
====================================================  =======  =======  =======  =======  ==========
Tank frequency, code 0                                2.577    2.629    2.659    GHz      extracted
Tank frequency, code 7                                2.119    2.198    2.259    GHz      extracted
Frequency step between adjacent codes                 2.04              3.14     %        extracted
Nearest code to 2.40 GHz, error                       0.35     0.74     1.31     %        extracted
Differential swing, least over the codes              1.64     2.08     2.26     V pp     extracted
Wake-up, enable edge to 90 % of final amplitude       6.16     6.98     9.75     ns       extracted
Second wake after EN low for 20 ns                             6.14     7.00     ns       extracted
Supply power, running                                          10.48             mW       extracted
Power-down current, IBIAS excluded, ff_hot                              3.32     uA       extracted
Detector error at codes 0, 3 and 7                    -1.83    +1.24    +1.51    %        extracted
Detector error under mismatch, mean +- 3 sigma                          5.54     %        extracted
Phase noise at 1 MHz offset, Leeson estimate          -124.7   -122.0   -120.3   dBc/Hz   extracted
Start-up loop gain at code 7                          2.72     4.39     4.63              extracted
Self-biased buffer phase margin                       68.6     86.2     93.2     deg      schematic
Self-biased buffer bias start-up                               21.9     31.6     ns       schematic
Largest voltage across a device                                1.78     1.92     V        extracted
Divided-clock ratio                                            16                         extracted
Model frequency against the transistors, worst code   0.32     0.43     0.58     %        model
====================================================  =======  =======  =======  =======  ==========

"Extracted" means that the core, the tail mirror and the bank were simulated
from their extracted layouts (capacitance only), with the buffers, detector
and divider as schematics and estimated routes between the blocks. The
second wake, the detector under mismatch and the mode changes were run at
tt and ss_cold only, the supply power at tt and the power-down current at
ff_hot, as the specification sets them. The model row compares the model with the transistors at
each corner, and every figure of it is positive because the model runs high
at code 0.

The detector reading is K (VDETP - VDETN) with K = 2.207, fixed once at tt
and code 3 and never trimmed per part. Its error under mismatch is the mean
plus or minus three standard deviations of 20 fixed-seed samples at tt.

Tuning
------

Frequency falls at every code step at every corner, and some code lies
within 2 % of 2.40 GHz at each corner (1.31 % at worst). A code change moves the frequency the
right way within a few cycles: the largest move the wrong way after a step
is 0.64 % (modes bench, ss_cold), and the divider neither loses nor
gains a tank cycle through the steps.

.. image:: img/datasheet_tune.png

Frequency against code at the four corners (tune bench, extracted core,
mirror and bank, ``make datasheet-plots`` on commit b06847f).

Power-down and wake-up
----------------------

With EN low the tail mirror's gate line NB is pulled to VSS, the buffers and
the detector are cut off, the divider is held in reset and both clocks of the
self-test logic are gated at their roots, so REFCLK may keep running. IBIAS
still flows into the mirror's diode and is not counted in the power-down
current. The power-down current, 3.32 uA at ff_hot, includes the routed
self-test logic as the kit's cell netlist, which draws about 0.06 uA there
in the kit's SPICE models. Note that the kit's Liberty view puts the same
netlist's leakage at about 2.2 uA (ff_100C_1v95). The figure here rests on
the SPICE models, and by the Liberty figure the macro would draw about
5.5 uA at 100 C.

The rising edge of EN closes the switch from the diode to NB. When the tail
current nears its settled value the mirror raises KICK, which steps TP
through a small MIM so that the oscillation starts from a biased core. The
envelope reaches 90 % of its final value 9.75 ns after the enable edge
at the slowest corner (ss_hot, code 7), against the 100 ns that a PLL's wake
budget allows. A second wake after EN has been low for 20 ns takes
7.00 ns. Keep EN high for the whole burst; a new burst needs only the
enable edge.

.. image:: img/datasheet_wake.png

Envelope of the differential tank voltage from the enable edge, codes 0 and
7, at tt and at ss_hot (wake bench, extracted core, mirror and bank,
``make datasheet-plots`` on commit b06847f, when the wake bench still
stepped at 2 ps).

Amplitude detector
------------------

VDETN is a replica of VDETP's follower biased at the tank's common mode, so
their difference is the tank's peak differential amplitude over K. Read both
pins with a DC meter after the tank has run for at least 200 ns at the code
of interest.

.. image:: img/datasheet_det.png

Detector reading against the tank's peak amplitude at codes 0, 3 and 7 and
the four corners (det bench, extracted core, mirror and bank, schematic
detector, ``make datasheet-plots`` on commit b06847f).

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
own, the transistors at all eight codes. The model is within 0.58 % of
the transistors at every code and corner, and it runs high at code 0
because the transistors' harmonics pull the tank lower than the fitted
fundamental shows. The defaults in the file are the tt fit.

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
