Towlo power-down bench: enable low, reference clock running

.include spice/towlo_front.spice
.include spice/towlo_div16.spice
.include build/flow/towlo_logic_cells.spice
.include spice/towlo.spice

* Solve with KLU. The routed logic's 3,700 transistors make the default
* sparse solver take 480 s here, and KLU gives the same current in 280 s.
.option klu

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* static pins through 1 kohm from the rails
vhigh high 0 {vdd}
vlow low 0 0
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 low code2 1k
rwin0 low win0 1k
rwin1 low win1 1k
rlo0 low lo0 1k
rlo1 low lo1 1k
rlo2 high lo2 1k
rlo3 low lo3 1k
rlo4 high lo4 1k
rlo5 low lo5 1k
rlo6 low lo6 1k
rlo7 low lo7 1k
rlo8 low lo8 1k
rlo9 low lo9 1k
rlo10 low lo10 1k
rlo11 low lo11 1k
rlo12 low lo12 1k
rlo13 low lo13 1k
rlo14 low lo14 1k
rlo15 low lo15 1k
rlo16 low lo16 1k
rhi0 low hi0 1k
rhi1 low hi1 1k
rhi2 high hi2 1k
rhi3 high hi3 1k
rhi4 high hi4 1k
rhi5 low hi5 1k
rhi6 low hi6 1k
rhi7 low hi7 1k
rhi8 low hi8 1k
rhi9 low hi9 1k
rhi10 low hi10 1k
rhi11 low hi11 1k
rhi12 low hi12 1k
rhi13 low hi13 1k
rhi14 low hi14 1k
rhi15 low hi15 1k
rhi16 low hi16 1k

* reference clock through 50 ohm, 100 ps edges
vref ref_drive 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_drive refclk 50

* enable and test mode
ven en_drive 0 0
ren en_drive en 1k
vtm tm_drive 0 pwl(0 {vdd} 1 {vdd})
rtm tm_drive tm 1k

xtowlo vdd 0 ibias en code0 code1 code2 refclk tm win0 win1
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 lo16
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 hi14 hi15 hi16
+ clkp clkn clkdiv vdetp vdetn pass towlo

* pin loads
cclkp clkp 0 50f
cclkn clkn 0 50f
cclkdiv clkdiv 0 100f
cdetp vdetp 0 10p
rdetp vdetp 0 1meg
cdetn vdetn 0 10p
rdetn vdetn 0 1meg
cpass pass 0 50f

.control
save vdd i(vdd)
tran 50p 400n 0 50p
meas tran supply avg i(vdd) from=300n to=400n
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
