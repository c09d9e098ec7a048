# Towlo

Towlo is a 2.4 GHz LC oscillator hard macro on SKY130 for the clock PLL of a
processor. It is powered down between bursts, wakes within 100 ns of its
enable edge, and has a test mode in which a production tester reads the
oscillator's frequency at a digital pin and its amplitude at two DC pins.

A 2 nH coil resonates with a switched MIM bank of seven equal units, set by
a 3-bit code through a thermometer decoder, and the core's own capacitance. A cross-coupled NMOS and PMOS pair, fed by a gated NMOS tail
mirror, cancels the tank's loss. Two self-biased buffers square the tank
voltage into the differential clock, which also drives a divide-by-16. A
replica-referenced peak detector and a self-test counter give the tester its
readings.

```
 IBIAS  EN                       CODE[2:0]
   |    |                            |
 +-v----v-------+   NB      +--------v-----+
 | towlo_mirror |---------->| towlo_bank   |     towlo_coil (generated
 +------+-------+   KICK    +---+------+---+     lumped model)
        | TAIL       |          |      |              |
 +------v-------+    |    TP ===+======+==============+== TN
 | towlo_core   |<---+     |                 |
 +--------------+     +----v---------+  +----v-------+
                      | towlo_buf x2 |  | towlo_det  |--> VDETP, VDETN
                      +--+-------+---+  +------------+
                         |       +--> CLKP, CLKN
          +--------------v--------------------------------+
          | towlo_div16: towlo_cml_latch x2, towlo_conv,  |--> CLKDIV
          | towlo_tspc x3                                 |
          +--------------+--------------------------------+
                         | DIVCLK
 REFCLK TM WIN LO HI --> towlo_selftest (SystemVerilog) --> PASS
```

## Results

Every figure below comes from `signoff run signoff/towlo.toml`, run by
`.ci/run` (`make test`) in a clean clone of commit 6346320 with an empty
HOME, on 2026-12-26, at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C). In every transistor bench
the core, the tail mirror and the bank are simulated from their extracted
layouts (capacitance only); the buffers, detector and divider cells are
schematics with junction areas, the routes between blocks are estimated
loads, and the coil is the generated model. The sign-off prints "met on the
schematic" because some cells of each bench are still schematics. The
model's row compares the fitted Verilog-A model with the transistors, and
the logic and flow rows come from the self-test logic, with the model's
divided clock and the stock OpenROAD flow respectively. The datasheet,
doc/datasheet.rst, gives minimum, typical and maximum figures and the curves.

The sign-off reads SIGNOFF OPEN: four rows are missed and stand in
signoff/pending with their figures and reasons. Two are locked rows of the
specification (the detector at the corners and under mismatch), and two are
the project's own (the stress and the bank's switch ends).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Some code within 2 % of 2.40 GHz | at most 2 % | 1.13 % | ss_cold | core, mirror, bank extracted |
| Differential swing, least over the codes | at least 0.8 V pp | 1.60 V pp | ss_hot | core, mirror, bank extracted |
| Wake-up, enable edge to the first 90 % of final amplitude, codes 0 and 7 | at most 100 ns | 6.86 ns | ss_hot | core, mirror, bank extracted |
| Supply power, running | at most 14 mW | 10.45 mW | tt | core, mirror, bank extracted |
| Power-down supply current | at most 5 uA | 3.31 uA | ff_hot | core, mirror, bank extracted, routed logic as kit cells |
| Detector error, codes 0, 3 and 7 | within 10 % | **-16.3 %, missed (open)** | ss_hot, code 7 | core, mirror, bank extracted |
| Detector error under mismatch, mean +- 3 sigma of 20 | within 10 % | **-9.4 to +12.2 %, missed (open)** | tt | core, mirror, bank extracted |
| Model frequency against the transistors, worst of codes 0, 3 and 7 | within 1 % | +0.30 % | ss_cold | model, fitted at each corner from extracted block runs |
| Whole circuit passes its self-test, tt | PASS = 1 | 1 | tt | core, mirror, bank extracted |
| Whole circuit passes its self-test, every corner | PASS = 1 | 1 | every corner | core, mirror, bank extracted |
| Buffer loop phase margin | at least 45 deg | 68.6 deg | ss_cold | schematic buffers |
| Buffer bias start-up | at most 50 ns | 31.6 ns | ff_hot | schematic buffers |
| Logic bench around the model, with the Icarus reset test | 0 failures | 0 | tt | model's divided clock, RTL with the kit's gate models |
| Routed logic, routing and antenna violations | 0 | 0 | stock flow | routed sky130_fd_sc_hd netlist |
| Routed logic, worst slack at the slow corner, 5 % derate | at least 0 ns | 0.29 ns | ss, 1.60 V | routed sky130_fd_sc_hd netlist |
| Routed logic, worst slack at the fast corner, 5 % derate | at least 0 ns | 0.21 ns | ff, 1.95 V | routed sky130_fd_sc_hd netlist |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -112 dBc/Hz | -120.3 dBc/Hz | ff_hot | core, mirror, bank extracted |
| Frequency falls at every code step | 0 steps | 0 | every corner | core, mirror, bank extracted |
| Divider ratio over 1.8 to 3.0 GHz | 16 | 16 | every corner | schematic divider and buffers |
| Divide ratio in the whole circuit | 15.9 to 16.1 | 16.000 | every corner | core, mirror, bank extracted |
| Start-up loop gain at code 7 | at least 2 | 2.71 | ss_hot | core, mirror, bank extracted |
| Second wake after EN low for 20 ns | at most 100 ns | 5.35 ns | ss_cold | core, mirror, bank extracted |
| Frequency move the wrong way at a code step | at most 1 % | 0.07 % | tt | core, mirror, bank extracted |
| Tank cycles lost or gained by the divider in mode changes | 0 | 0 | tt and ss_cold | core, mirror, bank extracted |
| PASS low when EN and TM restart the window | 0 | 0 | tt and ss_cold | core, mirror, bank extracted |
| Largest voltage between two terminals of a tank-side device, through both EN edges and a code step | at most 1.98 V | **2.246 V, missed (open)** | ff_hot, bank.mh6n0 drain-source | core, mirror, bank extracted |
| Lowest bank switch end through every edge | at least -0.1 V | **-0.126 V, missed (open)** | ss_cold, second wake | core, mirror, bank extracted |
| Wake at code 7 with the tank balanced in the bench, 10 mismatch samples | at most 100 ns | 6.27 ns | ss_hot | core, mirror, bank extracted |
| Every balanced-tank sample starts | 1 | 1 in every sample | ss_hot | core, mirror, bank extracted |
| Divided-clock edges with a silent tank | 0 | 0 | every corner, and 20 mismatch samples | schematic divider and buffers |

The drawn blocks' own rows, from their configurations in the same run, are
in the table under Layout. The crossing corners, the mismatch runs at the
worst corners and the mode changes are described in doc/crossings.rst.

The two stress rows are judged at ff_hot and ss_cold. The stress bench runs
from t = 0 through EN rising, falling and rising again and a code step (0 to
7 and 7 to 0), and judges all six terminal pairs of every device that the
tank, its tail or the bank reaches; the tank buffers, whose inverters swing
rail to rail by design, are reported beside the row (2.10 V at ff_hot,
an input inverter's gate after EN falls). At ff_hot the tank itself peaks
at 1.988 V while it runs at code 0, a few millivolts above the supply,
because the tank is voltage-limited there, and at 2.106 V after EN falls at
code 7, when the bank's units turn off while the tank still rings. Run once by hand at ff, 1.98 V and -40 C, the stress
reads 2.31 V and the lowest switch end -0.101 V (doc/crossings.rst).

The detector's replica is now two exact copies of its followers at the
same current density, as the specification asks, and K = 2.659 centres
codes 7 and 0 at tt. The followers hold the peak less a nearly constant
0.13 to 0.15 V, so no single K holds every corner: ss_hot, code 7 reads
16 % low. Under mismatch each code moves by only 0.56 to 0.69 % (one sigma),
but the codes lie either side of zero at tt, so each sample's worst-signed
figure flips sign and its 3 sigma window reads wide.

The planted faults are all caught in that run: the mirror's enable tied to
VSS and the open divided clock each fail main_tt (PASS stays 0), the
exclusive upper bound in the limit compare fails logic_bench, the bank
decoder slip (unit 3 read from the gated CODE1) fails bank_step_min, the
swapped centroid gate fails LVS on the core, the un-crossed NMOS quad, which
passes DRC and LVS, fails core_centroid_nmos, and the mirror's missing ring
bridge, which LVS cannot see, fails mirror_taps. The bank slip also moves
the model's figure: one model bench run at tt on commit 18faa91 with the
slip applied gave +2.58 % at code 3 (`signoff sim`, by hand).

CI took 34.3 minutes on 8 cores and 194 CPU-minutes in all (user and system
time of .ci/run with its children) in that run, and 39.3 minutes and 219
CPU-minutes in a second clean-clone run of commit de59f3d, which gave the
same figures. Both are above the 30-minute aim, and the second is above the
200 CPU-minutes that a 2-core machine allows, so CI's time stays in
signoff/pending.

The power-down figure rests on the kit's SPICE models of the routed logic,
which give it about 0.06 uA at ff_hot. The kit's Liberty view of the same
netlist gives about 2.2 uA at ff_100C_1v95, which would put the macro near
5.5 uA at 100 C. The two views of the kit disagree, and no silicon decides
between them here.

The coil model gives 2.015 nH and a Q of 10.1 at 2.4 GHz (differential, tt,
27 C) on a substrate of 14.8 ohm-cm, and a Q of 8.1 at res high and 85 C
(`python3 coil/coilgen.py coil/towlo_coil.toml`, model). The coil's netlist
needs the kit's combined ngspice library, `libs.tech/combined/sky130.lib.spice`,
which xschem and signoff load. With the older `libs.tech/ngspice` library it
stops on the undefined parameter `sw_sky130_fd_pr__res_generic_m5_rs`. The
coil's model and its figures are described in doc/coil.rst.

## Layout

Figures in this section come from the drawn blocks' own configurations in
the CI run named under Results. The core, the tail mirror and the bank are drawn in Magic, one Tcl script
each in layout/, with the kit's device generators and their own wiring.
`make layout` writes them to build/layout. Each has a configuration of its
own in signoff/ that checks DRC in KLayout and Magic, LVS and extraction,
and holds one or two rows on that block alone. Every bench of the macro
simulates their extracted netlists (capacitance only). The routes between
blocks are not drawn and stay as estimated loads in spice/towlo_front.spice.

| Block | Drawn as | Size | Own rows (extracted, worst corner) |
|---|---|---|---|
| towlo_core | each cross-coupled pair in a 2 x 2 common centroid with dummies and guard rings, TP and TN as mirror-image met4 and met5 trunks | 38.3 x 49.8 um | negative conductance at 2.4 GHz with a 3.4 mA tail 15.45 mS (at least 12.9 mS, ss_hot); centroid offsets of both pairs 0 um (at most 0.1 um); taps off their supply 0 |
| towlo_mirror | tail and diode as 35 identical 16.8 um fingers on one centroid with dummies, drain switch, enable chain and KICK delay, VSS out on a 4.8 um met2 strap | 95.7 x 31.6 um | tail over IBIAS 33.34 (33 to 35, ss_cold); tail current at KICK 86.9 % of settled (at least 85 %, ff_hot); centroid offset 0 um; taps off their supply 0 |
| towlo_bank | seven identical unit columns with mirror-image TP and TN sides, the fixed MIM in two halves, gated decoder row, VL follower, tracks typed per net | 359.3 x 73.0 um | Q at code 7 and 2.4 GHz 37.5 (at least 30, ss_hot); smallest step 116.3 fF (at least 90 fF, ff_hot); largest step over smallest 1.008 (at most 1.1); TP against TN load **0.534 %, missed (at most 0.5 %, ff_hot), open**; taps off their supply 0 |

Every ring and tap reaches its supply on metal, and every route that carries
the tail or the tank's current stays at or below 1 mA per um of width, with
the width and current written beside it in the script. The centroid and tap
checks (layout/centroid.py and layout/taps.py) read the drawn GDS with
KLayout's Python module, because LVS merges parallel device halves and Magic
merges every p+ tap into the substrate node, so neither LVS nor extraction
can see those slips.

![Core](doc/img/towlo_core.png)
![Tail mirror](doc/img/towlo_mirror.png)
![Bank](doc/img/towlo_bank.png)

Magic counts the met3-met4 overlap over each MIM's capm as capacitance
(about 12.7 fF of the 15.7 fF that it adds beside each 327 fF unit),
although the MIM's top plate lies between the two metals, so the extracted
band runs low. With that overlap removed from the extracted bank by hand,
the tune bench ran the band 0.64 % (code 0) to 1.15 % (code 7) higher at tt,
on the bank before its turn-off lift. The fixed MIM (2 x 12.6 um) puts
2.40 GHz near code 3.4 as extracted and 3.8 without the overlap, so
tune_2g40 holds both ways. The gap stands in signoff/pending as a 'tool:'
row.

## Commands

`make` builds everything from source (the leaf netlists from their xschem
schematics, the coil model, the Verilog-A model with OpenVAF, the self-test
logic for co-simulation and, through the stock OpenROAD flow, as a routed
kit-cell netlist, and the drawn blocks' layouts) and runs
the whole circuit at the typical corner. It prints the tank frequency and
swing, the divided clock, the detector pins and PASS.

`make test` is what CI runs: the build, the Python and Icarus tests under
pytest, `signoff run` on each configuration in signoff/, and the list of open
items.

`make crossings` runs each block's shortest bench at the five crossing
corners, and `make mismatch` runs the detector and the wake under mismatch
at their worst corners. Both take longer than CI and write their tables to
doc/sweeps, which doc/crossings.rst includes.

`make datasheet-plots` runs the tune, wake and detector benches and the
coil's ac deck and draws the datasheet's curves into doc/img (about 20
minutes on 3 cores). `make long-windows` runs the 4096- and 65536-cycle
self-test windows through the Verilog-A model and the logic (about 15
minutes). Neither is part of CI.

The datasheet, doc/datasheet.rst, is the user guide for integrating the
macro.

## Tools

The project needs `signoff`, the sign-off command installed on the build
machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands in signoff/pending. It
also needs ngspice (with XSPICE, d_cosim and OSDI), OpenVAF, xschem, Magic,
Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` (with Yosys and
OpenROAD), the SKY130 PDK under `PDK_ROOT`, and Python 3.11 with pytest and
matplotlib, numpy and KLayout's Python module (the `klayout` package). The
pictures of the layouts are rendered by `layout/render.py`, and the
centroid and tap checks read the GDS, with that module.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics; towlo_bank.sch is written by gen_bank.py |
| spice/ | towlo_front, towlo_div16, towlo_logic and the top cell towlo, as SPICE |
| coil/ | the coil generator, its geometry and the substrate fit |
| rtl/ | the self-test logic and its co-simulation build |
| benches/ | ngspice decks and their post-processor |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, the Icarus bench and planted faults |
| layout/ | Magic Tcl scripts of the drawn blocks, the picture renderer, and the centroid and tap checks of the drawn GDS |
| model/ | the Verilog-A model of tank and core, and its fitting code |
| flow/ | the self-test logic's stock OpenROAD flow, its constraints and the routed netlist's writer |
| scripts/ | the crossing and mismatch sweeps, the datasheet's curves and the long windows |
| doc/ | datasheet, design review, design failures, the coil, crossings and mismatch |
