* Towlo self-test logic in co-simulation

* Define the d_cosim model towlo_logic_vvp in the top deck, as below. An
* instance inside a subcircuit finds a .model of the top level. The sign-off
* command replaces $ROOT with the project root in the deck and also in the
* files it reads through .include, but plain ngspice replaces nothing, so
* this file holds no path. Build the .vvp file with rtl/build_cosim.sh first.
*   .model towlo_logic_vvp d_cosim simulation="ivlng" delay=1p
*   + sim_args=["$ROOT/build/rtl/towlo_selftest.vvp"]

.subckt towlo_logic VDD VSS REFCLK DIVCLK EN TM WIN0 WIN1
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 LO16
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 HI13 HI14 HI15 HI16
+ PASS

* Sense the pins at half the supply
abridge_in [
+ %vd(REFCLK VSS) %vd(DIVCLK VSS) %vd(EN VSS) %vd(TM VSS) %vd(WIN1 VSS)
+ %vd(WIN0 VSS) %vd(LO16 VSS) %vd(LO15 VSS) %vd(LO14 VSS) %vd(LO13 VSS)
+ %vd(LO12 VSS) %vd(LO11 VSS) %vd(LO10 VSS) %vd(LO9 VSS) %vd(LO8 VSS)
+ %vd(LO7 VSS) %vd(LO6 VSS) %vd(LO5 VSS) %vd(LO4 VSS) %vd(LO3 VSS)
+ %vd(LO2 VSS) %vd(LO1 VSS) %vd(LO0 VSS) %vd(HI16 VSS) %vd(HI15 VSS)
+ %vd(HI14 VSS) %vd(HI13 VSS) %vd(HI12 VSS) %vd(HI11 VSS) %vd(HI10 VSS)
+ %vd(HI9 VSS) %vd(HI8 VSS) %vd(HI7 VSS) %vd(HI6 VSS) %vd(HI5 VSS)
+ %vd(HI4 VSS) %vd(HI3 VSS) %vd(HI2 VSS) %vd(HI1 VSS) %vd(HI0 VSS)
+ ] [
+ d_refclk d_divclk d_en d_tm d_win1 d_win0 d_lo16 d_lo15 d_lo14 d_lo13 d_lo12
+ d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi16 d_hi15 d_hi14 d_hi13 d_hi12 d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6
+ d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the Verilog
alogic [
+ d_refclk d_divclk d_en d_tm d_win1 d_win0 d_lo16 d_lo15 d_lo14 d_lo13 d_lo12
+ d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi16 d_hi15 d_hi14 d_hi13 d_hi12 d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6
+ d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ ] [
+ d_pass d_known d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+ d_count2 d_count1 d_count0
+ ] towlo_logic_vvp

* Drive PASS and the probes rail to rail
* The nodes known and count0 to count16 are probes for the benches, not pins.
* known is high while the Verilog holds PASS at a known level. It stays low
* when the .vvp file is missing and when no reset has reached the flops,
* because the logic has no power-on reset: hold EN or TM low at the start of
* a run.
abridge_out [
+ d_pass d_known d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+ d_count2 d_count1 d_count0
+ ] [
+ %vd(PASS VSS) %vd(known VSS) %vd(count16 VSS) %vd(count15 VSS)
+ %vd(count14 VSS) %vd(count13 VSS) %vd(count12 VSS) %vd(count11 VSS)
+ %vd(count10 VSS) %vd(count9 VSS) %vd(count8 VSS) %vd(count7 VSS)
+ %vd(count6 VSS) %vd(count5 VSS) %vd(count4 VSS) %vd(count3 VSS)
+ %vd(count2 VSS) %vd(count1 VSS) %vd(count0 VSS)
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

.ends towlo_logic
