Towlo bank bench: differential capacitance and Q at 2.4 GHz, every code

.param code=0
.param cm={0.55*vdd}
.param drive_p=0.5
.param drive_n=0.5
vdd vdd 0 {vdd}

* enable and code pins through 1 kohm
ven en_drive 0 {vdd}
ren en_drive en 1k
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

* tank sides at the common mode, driven 1 V differential
vtp tp 0 dc {cm} ac {drive_p}
vtn tn 0 dc {cm} ac {drive_n} 180

xbank vdd 0 en tp tn code0 code1 code2 towlo_bank

.control
set num_threads=1
let freq_hz = 2.4e9
let cap_ff = vector(8)
let cond_us = vector(8)
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 1 2.4e9 2.4e9
  let ydiff = -i(vtp) / (v(tp) - v(tn))
  let c_ff = imag(ydiff) / (2 * pi * freq_hz) * 1e15
  let g_us = real(ydiff) * 1e6
  let q = imag(ydiff) / real(ydiff)
  echo "bank_point code=$step cap_ff=$&c_ff cond_us=$&g_us q=$&q"
  let cap_ff[$step] = c_ff
  let cond_us[$step] = g_us
  destroy all
end

* Each side alone, the other held at AC ground: the load that TP and TN carry
let side_diff = vector(3)
let side_tp = vector(3)
let k = 0
foreach step 0 3 7
  alterparam code = $step
  alterparam drive_p = 1
  alterparam drive_n = 0
  reset
  ac lin 1 2.4e9 2.4e9
  let side_tp[k] = imag(-i(vtp) / v(tp)) / (2 * pi * freq_hz) * 1e15
  destroy all
  alterparam drive_p = 0
  alterparam drive_n = 1
  reset
  ac lin 1 2.4e9 2.4e9
  let c_tn = imag(-i(vtn) / v(tn)) / (2 * pi * freq_hz) * 1e15
  let c_tp = side_tp[k]
  let diff_pct = 100 * abs(c_tp - c_tn) / ((c_tp + c_tn) / 2)
  echo "bank_side code=$step tp_ff=$&c_tp tn_ff=$&c_tn diff_pct=$&diff_pct"
  let side_diff[k] = diff_pct
  let k = k + 1
  destroy all
end
alterparam drive_p = 0.5
alterparam drive_n = 0.5
let side_worst = vecmax(side_diff)
echo "bank_side_diff_pct = $&side_worst"

* Smallest and largest step, and the Q of the code-7 bank and of its last unit
let lsb = cap_ff[1] - cap_ff[0]
let step_min = lsb
let step_max = lsb
let k = 2
while k < 8
  let s = cap_ff[k] - cap_ff[k - 1]
  if s < step_min
    let step_min = s
  end
  if s > step_max
    let step_max = s
  end
  let k = k + 1
end
let q7 = 2 * pi * freq_hz * cap_ff[7] * 1e-15 / (cond_us[7] * 1e-6)
let qunit = 2 * pi * freq_hz * (cap_ff[7] - cap_ff[6]) * 1e-15 / ((cond_us[7] - cond_us[6]) * 1e-6)
echo "bank_lsb_ff = $&lsb"
echo "bank_step_min_ff = $&step_min"
echo "bank_step_max_ff = $&step_max"
let ratio = step_max / step_min
echo "bank_step_ratio = $&ratio"
echo "bank_q_code7 = $&q7"
echo "bank_q_unit = $&qunit"
.endc
.end
