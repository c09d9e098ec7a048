Towlo mirror bench: ratio and KICK against the tail current

.param follow=1 vtail=0.3
vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable through 1 kohm, as from the macro's pin
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_drive en 1k

* TAIL follows the diode's voltage for the ratio. For the kick share it is
* loaded as the core loads it: from VDD through a resistor that sets the
* running level vtail at 3.4 mA, and with the core's extracted tail
* capacitance (0.42 pF with the tank at VDD to 0.63 pF running, tt), so TAIL
* starts near VDD in power-down as in the macro.
btail tail_drive 0 v = v(ibias)
rfollow tail_drive tail_load {follow > 0.5 ? 1m : 1e12}
rload vdd tail_load {follow > 0.5 ? 1e12 : (vdd - vtail) / 3.4m}
ctail tail_load 0 0.6p
vsense tail_load tail dc 0

xdut vdd 0 ibias en nb kick tail towlo_mirror

* loads as in the macro: latch tails and detector sinks on NB, kick MIM and clamps on KICK
cnb nb 0 0.7p
ckick kick 0 30f

.control
option num_threads=1
foreach case 1 2 3
  if $case = 1
    alterparam follow = 1
  else
    alterparam follow = 0
  end
  if $case = 3
    alterparam vtail = 0.15
  else
    alterparam vtail = 0.3
  end
  reset
  save vdd en kick nb tail vsense#branch
  tran 10p 300n 0 10p
  let half = v(vdd)[0] / 2
  let itail = i(vsense)
  meas tran ten when v(en)=$&half rise=1
  meas tran tkick when v(kick)=$&half rise=1
  meas tran itoff avg itail from=1n to=4n
  meas tran itfinal avg itail from=280n to=300n
  meas tran itkick find itail at=tkick
  let ninety = 0.9 * itfinal
  meas tran tninety when itail=$&ninety rise=last
  let ratio = itfinal / 100e-6
  let kick_share = 100 * itkick / itfinal
  let kick_ns = (tkick - ten) * 1e9
  let ninety_ns = (tninety - ten) * 1e9
  let off_ua = itoff * 1e6
  let final_ma = itfinal * 1e3
  meas tran tailv avg v(tail) from=280n to=300n
  meas tran tailstart find v(tail) at=ten
  echo "mirror: TAIL at $&tailv V, tail $&final_ma mA settled, $&off_ua uA before EN"
  echo "mirror: TAIL at $&tailstart V when EN rises"
  if $case = 1
    echo "ratio = $&ratio"
  end
  if $case = 2
    echo "ratio_tail_0v3 = $&ratio"
    echo "kick_ns = $&kick_ns"
    echo "kick_share_pct = $&kick_share"
    echo "tail90_ns = $&ninety_ns"
  end
  if $case = 3
    echo "ratio_tail_0v15 = $&ratio"
    echo "kick_share_tail_0v15_pct = $&kick_share"
  end
  destroy all
end
.endc
.end
