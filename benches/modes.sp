Towlo mode changes: rewake, code steps and a dropped test mode

.include spice/towlo_front.spice
.include spice/towlo_div16.spice
.include spice/towlo_logic.spice
.include spice/towlo.spice

.model towlo_logic_vvp d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/towlo_selftest.vvp"]

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* static pins through 1 kohm: window of 16, LO 20, HI 28
vhigh high 0 {vdd}
vlow low 0 0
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

* EN high at 5 ns, low for 20 ns from 30 ns; TM dropped at 300 ns, mid-window
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd})
ren en_drive en 1k
vtm tm_drive 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rtm tm_drive tm 1k

* code 3, then 4, 0, 7, 0 and 3 at 120, 150, 180, 210 and 240 ns
vcode0 code0_drive 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n 0 180n 0 180.1n {vdd} 210n {vdd} 210.1n 0 240n 0 240.1n {vdd})
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n 0 180n 0 180.1n {vdd} 210n {vdd} 210.1n 0 240n 0 240.1n {vdd})
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pwl(0 0 120n 0 120.1n {vdd} 150n {vdd} 150.1n 0 180n 0 180.1n {vdd} 210n {vdd} 210.1n 0 240n 0 240.1n 0)
rcode2 code2_drive code2 1k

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
set num_threads=1
save xtowlo.tp xtowlo.tn clkdiv pass vdd
tran 5p 500n 0 5p
let vdiff = v(xtowlo.tp) - v(xtowlo.tn)
let half = v(vdd)[0] / 2
let vdivclk = v(clkdiv) - half
let vpass = v(pass) - half
wrdata modes_tank vdiff
wrdata modes_div vdivclk
wrdata modes_pass vpass

* Tell the post-processor what was applied and when
echo "modes_enable t_s=50e-9 final_from_s=100e-9 final_to_s=120e-9"
echo "modes_step t_s=120e-9 from=3 to=4"
echo "modes_step t_s=150e-9 from=4 to=0"
echo "modes_step t_s=180e-9 from=0 to=7"
echo "modes_step t_s=210e-9 from=7 to=0"
echo "modes_step t_s=240e-9 from=0 to=3"
echo "modes_divider from_s=65e-9 to_s=500e-9"
echo "modes_pass from_s=5e-9 to_s=500e-9"
.endc
.end
