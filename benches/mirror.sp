Towlo mirror bench: ratio and KICK against the tail current

.param follow=1 vtail=0.3
vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable through 1 kohm, as from the macro's pin
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_drive en 1k

* TAIL at the diode's voltage for the ratio, then held where the pair's sources sit
btail tail_drive 0 v = {follow} * v(ibias) + {(1 - follow) * vtail}
vsense tail_drive tail dc 0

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
  echo "mirror: TAIL at $&tailv V, tail $&final_ma mA settled, $&off_ua uA before EN"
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
