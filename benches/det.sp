Towlo detector bench: codes 0, 3 and 7 from the enable edge

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code=3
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

* A 10 ps step moved no reading at tt by more than 0.02 % against 5 ps
.control
foreach step 0 3 7
  alterparam code = $step
  reset
  save tp tn vdetp vdetn
  tran 10p 200n 0 10p
  let vdiff = v(tp) - v(tn)
  meas tran swing pp vdiff from=185n to=200n
  meas tran detp avg v(vdetp) from=185n to=200n
  meas tran detn avg v(vdetn) from=185n to=200n
  let amplitude = swing / 2
  echo "det_point code=$step amp_v=$&amplitude vdetp=$&detp vdetn=$&detn"
  destroy all
end
.endc
.end
