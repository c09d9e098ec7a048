Towlo wake bench: codes 0 and 7 from the enable edge

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code=0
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

* the front's blocks, with an ammeter between the mirror and the core
xactive vdd 0 ibias en tp tn nb kick clkp clkn vdetp vdetn tailm tail towlo_active
vtailsense tail tailm dc 0
xbank vdd 0 en tp tn code0 code1 code2 towlo_bank
xcoil tp tn 0 towlo_coil
xdiv vdd 0 en nb clkp clkn clkdiv towlo_div16

* pin loads
cclkp clkp 0 50f
cclkn clkn 0 50f
cclkdiv clkdiv 0 100f
cdetp vdetp 0 10p
rdetp vdetp 0 1meg
cdetn vdetn 0 10p
rdetn vdetn 0 1meg

* A 5 ps step moved the wake time at ss_hot by 0.003 ns against 2 ps
* Run to 120 ns: at ss_hot the code 7 envelope read 0.8002 V at 45 ns and
* 0.7996 V at 199 ns in a 200 ns run, so the last two windows are settled
.control
foreach step 0 7
  alterparam code = $step
  reset
  save tp tn en nb kick vdd vtailsense#branch
  tran 5p 120n 0 5p
  let half = v(vdd)[0] / 2
  let vdiff = v(tp) - v(tn)
  let itail = vtailsense#branch
  meas tran ten when v(en)=$&half rise=1
  meas tran tkick when v(kick)=$&half rise=1
  meas tran nbkick find v(nb) at=tkick
  meas tran nbfinal avg v(nb) from=110n to=120n
  let nbnear = 0.99 * nbfinal
  meas tran tnb when v(nb)=$&nbnear rise=1
  meas tran itfinal avg itail from=110n to=120n
  let tkick0 = tkick - 1e-9
  meas tran itkick avg itail from=$&tkick0 to=$&tkick
  let kick_ns = (tkick - ten) * 1e9
  let tail_ma = itkick * 1e3
  let tail_pct = 100 * itkick / itfinal
  let nb_ns = (tnb - ten) * 1e9
  echo "wake_code$step kick at $&kick_ns ns with the tail at $&tail_ma mA ($&tail_pct % of settled); NB within 1 % at $&nb_ns ns"
  echo "wake_point code=$step ten_s=$&ten"
  wrdata wake_code$step vdiff
  destroy all
end
.endc
.end
