Towlo divider testbench

.param fin=2.4e9 vcm=1.0 amp=0.5
.csparam vsupply={vdd}

* Supplies, split to read each block's current
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vdiv vdiv 0 {vdd}

* Enable through the pin resistance
ven enpin 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enpin en 1k

* Bias mirror diode fed by the reference
ibias 0 nb 100u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=16.8 nf=2 ad=2.436 as=4.872 pd=17.98 ps=35.96
cnb nb 0 3p

* Tank-like drive
vtp tpsrc 0 sin({vcm} {amp} {fin})
vtn tnsrc 0 sin({vcm} {-amp} {fin})
rtp tpsrc tp 50
rtn tnsrc tn 50

* Tank buffers and pin loads
xbufp vbuf 0 en tp clkp towlo_buf
xbufn vbuf 0 en tn clkn towlo_buf
cclkp clkp 0 50f
cclkn clkn 0 50f

* Corner temperature, read by the band selection
btemp corner_temp 0 v=temper

* Divider and CLKDIV load
xdiv vdiv 0 en nb clkp clkn div towlo_div16
cdiv div 0 100f

.include spice/towlo_div16.spice

.control
set num_threads=1

* Pick the tank's band and swing at this corner
* Each band runs from 3 % below the tank's code-7 frequency to 3 % above its
* code-0 frequency (tune bench, schematic), each edge at 0.85 and 1.15 times
* the tank's own peak swing per side there. A high code's swing never meets
* a low code's frequency, so those two are not paired.
op
let tcorner = v(corner_temp)
if vsupply gt 1.9
  set flow = 2.20e9
  set fhigh = 2.76e9
  set lowamps = ( 0.45 0.61 )
  set highamps = ( 0.57 0.78 )
else
  if vsupply gt 1.7
    set flow = 2.11e9
    set fhigh = 2.69e9
    set lowamps = ( 0.45 0.61 )
    set highamps = ( 0.59 0.80 )
  else
    if tcorner gt 27
      set flow = 2.01e9
      set fhigh = 2.60e9
      set lowamps = ( 0.32 0.43 )
      set highamps = ( 0.50 0.67 )
    else
      set flow = 2.02e9
      set fhigh = 2.63e9
      set lowamps = ( 0.50 0.68 )
      set highamps = ( 0.59 0.80 )
    end
  end
end

* Run each band edge at both swings
set worst = 16
set worstdev = -1
set idivmax = 0
set ibufmax = 0
foreach case 1 2 3 4
  if $case = 1
    set freq = $flow
    set level = $lowamps[1]
    set common = 0.8
  end
  if $case = 2
    set freq = $flow
    set level = $lowamps[2]
    set common = 1.1
  end
  if $case = 3
    set freq = $fhigh
    set level = $highamps[1]
    set common = 0.8
  end
  if $case = 4
    set freq = $fhigh
    set level = $highamps[2]
    set common = 1.1
  end
  alterparam fin = $freq
  alterparam amp = $level
  alterparam vcm = $common
  reset
  save v(div) i(vdiv) i(vbuf)
  tran 5p 160n 0 5p

  * Time four DIV periods after the buffers settle
  let half = vsupply/2
  let tfour = -1
  meas tran tfour trig v(div) val=$&half rise=2 td=60n targ v(div) val=$&half rise=6 td=60n
  if tfour gt 0
    let ratio = $freq * tfour / 4
  else
    echo "no four DIV periods after 60 ns at $freq Hz, $level V peak"
    let ratio = 0
  end
  let deviation = abs(ratio - 16)
  echo "case $freq Hz, $level V peak, $common V common mode: ratio $&ratio"
  if deviation gt $worstdev
    set worstdev = "$&deviation"
    set worst = "$&ratio"
  end

  * Average supply currents over the same window
  meas tran idiv avg i(vdiv) from=60n to=160n
  meas tran ibuf avg i(vbuf) from=60n to=160n
  let idiv_ma = -idiv*1e3
  let ibuf_ma = -ibuf*1e3/2
  if idiv_ma gt $idivmax
    set idivmax = "$&idiv_ma"
  end
  if ibuf_ma gt $ibufmax
    set ibufmax = "$&ibuf_ma"
  end
  destroy all
end
echo "div_ratio = $worst"
echo "idd_div_ma = $idivmax"
echo "idd_buf_ma = $ibufmax"
.endc

.end
