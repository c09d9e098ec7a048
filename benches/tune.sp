Towlo tune bench: every code from its own enable edge

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code=0
vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable and code pins through 1 kohm
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

xfront vdd 0 ibias en code0 code1 code2 tp tn nb kick clkp clkn vdetp vdetn towlo_front
xdiv vdd 0 en nb clkp clkn clkdiv towlo_div16

* pin loads
cclkp clkp 0 50f
cclkn clkn 0 50f
cclkdiv clkdiv 0 100f
cdetp vdetp 0 10p
rdetp vdetp 0 1meg
cdetn vdetn 0 10p
rdetn vdetn 0 1meg

* Measure 20 cycles from 45 ns, once the envelope has settled
* Against a 5 ps step, 10 ps read every code 0.12 to 0.17 % lower in
* frequency and the swing within 0.04 % at tt, in 56 % of the time.
.control
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  save tp tn
  tran 10p 60n 0 10p
  let vdiff = v(tp) - v(tn)
  meas tran swing pp vdiff from=45n to=60n
  meas tran first when vdiff=0 rise=1 td=45n
  meas tran last when vdiff=0 rise=21 td=45n
  let freq = 20 / (last - first)
  echo "tune_point code=$step freq_hz=$&freq swing_vpp=$&swing"
  destroy all
end
.endc
.end
