Towlo balanced-tank wake bench: code 7 under mismatch

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code=7
vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable and code pins through 1 kohm
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

xfront vdd 0 ibias en code0 code1 code2 tp tn nb kick clkp clkn vdetp vdetn towlo_front
xdiv vdd 0 en nb clkp clkn clkdiv towlo_div16

* Balance the core's kick MIM with an equal one from KICK to TN, so that the
* enable edge sees no designed asymmetry and only the sample's mismatch seeds
* the start. This MIM belongs to the bench, not to the product.
xkickbalance kick tn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* pin loads
cclkp clkp 0 50f
cclkn clkn 0 50f
cclkdiv clkdiv 0 100f
cdetp vdetp 0 10p
rdetp vdetp 0 1meg
cdetn vdetn 0 10p
rdetn vdetn 0 1meg

.control
set num_threads=1
save tp tn en vdd
tran 5p 80n 0 5p
let half = v(vdd)[0] / 2
let vdiff = v(tp) - v(tn)
meas tran ten when v(en)=$&half rise=1
echo "wake_point code=7 ten_s=$&ten"
wrdata wake_code7 vdiff
.endc
.end
