Towlo bank bench: differential capacitance and Q at 2.4 GHz, every code

.param code=0
.param cm={0.55*vdd}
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
vtp tp 0 dc {cm} ac 0.5
vtn tn 0 dc {cm} ac 0.5 180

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
