Crossings, mismatch and mode changes
====================================

The sign-off corners hold process, supply, temperature and passives
together: slow transistors come with low supply and high resistors and
capacitors, fast ones with high supply and low passives. The specification's
ranges also allow the crossings below, where one of those pairs turns
against the other. Each block's shortest bench is run there by
``make crossings``, outside CI, and the table that it writes is included
below with the commit that made it. Failures stay in the table.

=================  =======  ======  =====  ======================
Corner             Process  Supply  Temp   Resistors, capacitors
=================  =======  ======  =====  ======================
ss_cold_rclow      ss       1.62 V  -40 C  low
ss_hot_rclow       ss       1.62 V  85 C   low
ff_hot_rchigh      ff       1.98 V  85 C   high
ff_cold_rchigh     ff       1.98 V  -40 C  high
ff_lowv_hot        ff       1.62 V  85 C   low
=================  =======  ======  =====  ======================

Both sweeps ran from the build of commit f0a332e. The later commits named
in their tables changed no schematic, bench or layout geometry (only the
sweep script, documents and the layout scripts' shared helpers, whose GDS
was compared by XOR and is identical).

These corners are defined in ``signoff/crossings/towlo_crossings.toml``,
which includes the macro's configuration, so every row is judged there as
it is in CI. The core is simulated from its extracted layout wherever the
macro's configuration names a layout.

.. include:: sweeps/crossings.rst

The sweep tables predate the repairs of commit 6346320 (the gated bank, the
mirror's slow turn-off, the matched detector replica and the stress bench
that runs through both enable edges), and have not been rerun since.

Every row holds at every crossing, with the core, mirror and bank simulated
from their extracted layouts. The closest margins are the largest voltage
across a device that the tank reaches, 1.966 V against 1.98 V at
ff_cold_rchigh, where the buffers' rail-to-rail output stage carries the
1.98 V supply itself, and the start-up loop gain of 2.84 at ff_hot_rchigh.
At ss_cold_rclow, where the divider once stopped (review case V1), the top
bench runs the tank at 2.5005 GHz with code 3, divides by 16 and passes.
Rows that the specification sets at one named corner (main_tt, swing_ss)
are judged at every crossing in this run, and hold there as well.

The new stress bench was run once by hand at ff, 1.98 V and -40 C
(``signoff sim`` with that corner added to a copy of the macro's
configuration, commit 6346320, core, mirror and bank extracted). It reads
2.312 V on the tank-side devices (bank.mh6n0, drain to source, 43.3 ns,
after EN falls in the run from code 7), 2.133 V on the tank buffers, and
-0.101 V at the lowest switch end (B0 at 108.0 ns, after the 7 to 0 step).
The tank itself peaks at 2.056 V in the run from code 0 and 2.105 V after EN
falls at code 7. Both stress rows miss there, as they do at ff_hot, and
stand open.

Mismatch
--------

CI runs the detector with 20 mismatch samples at tt and the silent-tank
divider with 20 samples at tt. ``make mismatch`` adds the detector with 20
samples at ff_hot, its worst corner, and the wake bench with 10 samples at
ss_cold, the slowest-starting corner. The start relies on the circuit's own
asymmetry (KICK's small capacitor to TP), so every sample must start.

.. include:: sweeps/mismatch.rst

The detector's error stays between -2.8 and +1.7 % over 20 samples at
ff_hot (mean -1.47 %, sigma 1.28 %, so mean +- 3 sigma is -5.3 to +2.4 %), well
inside its 10 %. Every one of the 10 wake samples at ss_cold starts, and the
slowest reaches 90 % of its amplitude 7.96 ns after EN.

Mode changes
------------

The modes bench runs the whole circuit with its self-test logic through
the changes that a PLL and a tester make, in one transient:

=========  ===============================================================
Time       Change
=========  ===============================================================
5 ns       EN rises (first wake), TM is high, code 3
30 ns      EN falls for 20 ns, then rises again (second wake)
120 ns     code 3 to 4, while running
150 ns     code 4 to 0
180 ns     code 0 to 7
210 ns     code 7 to 0
240 ns     code 0 to 3
300 ns     TM falls, in the middle of the self-test window
500 ns     end, after the time at which the window would have reported
=========  ===============================================================

Its rows, at tt and ss_cold, are the second wake (at most 100 ns), the
largest move of the frequency the wrong way after a step (at most 1 %), the
number of tank cycles that the divider loses or gains, or a stop of the
divided clock (none), and PASS, which must stay low because EN and then TM
restart the window before it ends. Each divided edge is timed against the
tank edge that it should follow (16 cycles after the last one); the delay
drifts slowly as swing and frequency move, and a jump of more than three
quarters of a tank period counts as lost or gained cycles.
