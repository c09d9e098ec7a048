Towlo detector bench: codes 7, 3 and 0 stepped from one enable edge

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

* Code steps. The tank's amplitude rises from code 7 to 3 to 0, so after
* each step the pins charge upward through the followers. Each code is read
* over the 10 ns before the next step, and code 0 over the run's last 10 ns.
.param first_step=110n second_step=190n

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable and code pins through 1 kohm
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive 0 pwl(0 {vdd} {second_step} {vdd} {second_step+1e-10} 0)
vcode1 code1_drive 0 pwl(0 {vdd} {second_step} {vdd} {second_step+1e-10} 0)
vcode2 code2_drive 0 pwl(0 {vdd} {first_step} {vdd} {first_step+1e-10} 0)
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

.control
set num_threads=1
save tp tn vdetp vdetn vdd code0 code2

* Run from the enable edge
* Against a 10 ps step, 20 ps reads VDETP - VDETN over the amplitude 0.2 to
* 0.3 % higher at tt, alike for every code within 0.1 %, so K takes it up.
tran 20p 270n 0 20p
if length(time) < 100
  echo "det: transient failed"
  quit 1
end

* Fit a parabola through each sample and its two neighbours
* A 20 ps step gives about 20 samples a cycle, where the largest sample reads
* up to 1.2 % under the peak. The vertex of the parabola reads within 0.03 %.
let vdiff = v(tp) - v(tn)
let n = length(time)
let before = vdiff[0,n-3]
let middle = vdiff[1,n-2]
let after = vdiff[2,n-1]
let t_before = time[0,n-3]
let t_middle = time[1,n-2]
let t_after = time[2,n-1]
let slope_before = (middle - before) / (t_middle - t_before)
let slope_after = (after - middle) / (t_after - t_middle)
let curvature = (slope_after - slope_before) / (t_after - t_before)
let slope = slope_before + curvature * (t_middle - t_before)
let vertex = middle - slope * slope / (4 * curvature + (curvature eq 0))
let tops = (middle ge before) and (middle gt after)
let bottoms = (middle le before) and (middle lt after)

* Take each code's window from the code pins
let half = v(vdd) / 2
meas tran first_step when v(code2)=half fall=1
meas tran second_step when v(code0)=half fall=1
let ends = vector(3)
let ends[0] = first_step
let ends[1] = second_step
let ends[2] = time[n-1]
set codes = ( 7 3 0 )

* Read each code
let k = 0
foreach code $codes
  let to = ends[k]
  let from = to - 10n
  let inside = (t_middle ge from) and (t_middle le to)
  let peaks = mean(inside and tops)
  let troughs = mean(inside and bottoms)
  if peaks eq 0 or troughs eq 0
    echo "det: no tank cycles before $&to s"
    quit 1
  end
  let high = mean((inside and tops) * vertex) / peaks
  let low = mean((inside and bottoms) * vertex) / troughs
  let amplitude = (high - low) / 2
  let detp = -1
  let detn = -1
  meas tran detp avg v(vdetp) from=$&from to=$&to
  meas tran detn avg v(vdetn) from=$&from to=$&to
  if detp lt 0 or detn lt 0
    echo "det: no pin reading for code $code"
    quit 1
  end
  echo "det_point code=$code amp_v=$&amplitude vdetp=$&detp vdetn=$&detn"
  let k = k + 1
end
.endc
.end
