Tank coil
=========

The tank coil is a three-turn square spiral on met5, 296 um outside, 36 um
wide at 2 um spacing, between TP and TN, with the substrate as its third
terminal. Its
model is generated from that geometry by ``coil/coilgen.py`` and follows
*Analysis of substrate eddy effects and distribution effects in
silicon-based inductor model* (Wu et al.): a 2-Pi ladder for the winding's
skin effect, oxide and substrate shunts, and one eddy loop coupled to the
winding (its Fig. 4).

Figures
-------

``python3 coil/coilgen.py coil/towlo_coil.toml -o build/coil/towlo_coil.spice``
prints the figures below (model, tt metal, 27 C).

==========================================  ===========
Figure                                      Value
==========================================  ===========
Differential inductance at 2.4 GHz          2.015 nH
Differential Q at 2.4 GHz                   10.1
Winding series resistance at 2.4 GHz        2.303 ohm
Resistance reflected by the eddy loop       0.022 ohm
Distribution-effects frequency f_c          4.39 GHz
Eddy influence factor (reference Eq. 11)    0.86
Substrate resistivity (fit to the kit)      14.8 ohm-cm
==========================================  ===========

The model needs the kit's combined ngspice library
(``libs.tech/combined/sky130.lib.spice``, which xschem and the sign-off load).
With the older ``libs.tech/ngspice`` library the netlist stops on the undefined
parameter ``sw_sky130_fd_pr__res_generic_m5_rs``, because the winding's metal
resistors take their sheet resistance from it.

A note on the reference's eddy loop
-----------------------------------

The eddy influence factor of the reference (Section 2.2, Eqs. 10 to 17) does
not reproduce from its own equations. For its 3060 um example coil the
equations give 0.6 to 0.9, where Section 3 states 0.3 on low-resistivity and
0.04 on high-resistivity silicon. For this coil they give 0.86.

The factor does not mean that the loop adds much loss. The simplification of
the reference's Eq. 11 uses Eq. 7, which holds only where R_sub is much larger
than omega L_sub. Eq. 15 gives omega L_sub of about 17 R_sub for this coil
(R_sub 9.65 kohm, L_sub 10.7 uH), so the loop's current is set by its
inductance, not its resistance. In the generated netlist the loop then adds
0.022 ohm to the winding's 2.30 ohm at 2.4 GHz, about 1 % (``r_eddy_ohm`` and
``r_s_ohm`` in the generator's report). The loop is kept as the reference's
equations give it, and the coil's Q is not changed materially by it.
