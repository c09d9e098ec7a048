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

* Divider and CLKDIV load
xdiv vdiv 0 en nb clkp clkn div towlo_div16
cdiv div 0 100f

.include spice/towlo_div16.spice

.control
set num_threads=1

* Band edges and swings for every corner and crossing
* The tank spans about 2.12 GHz (code 7, ss_hot) to 2.70 GHz (code 0,
* ss_cold_rclow), so 1.8 and 3.0 GHz leave 15 % and 11 % beyond the ends.
* Each edge is driven at its smallest per-side swing less a quarter (code 7
* about 0.40 V and code 0 about 0.54 V, both at ss_hot) and at 0.9 V.
set freqs = ( 1.8e9 1.8e9 3.0e9 3.0e9 )
set levels = ( 0.30 0.90 0.40 0.90 )
set commons = ( 0.8 1.1 0.8 1.1 )

set worst = 16
set worstdev = -1
set worstfreq = 0
set worstlevel = 0
set idivmax = 0
set ibufmax = 0
foreach case 1 2 3 4
  set freq = $freqs[$case]
  set level = $levels[$case]
  set common = $commons[$case]
  alterparam fin = $freq
  alterparam amp = $level
  alterparam vcm = $common
  reset
  save v(div) i(vdiv) i(vbuf)
  tran 5p 160n 0 5p

  * Time four DIV periods from 100 ns
  * Timing starts late because the converter's input bias drifts for about
  * 80 ns after EN under a full swing and moves the DIV edges by picoseconds.
  let half = vsupply/2
  let tfour = -1
  meas tran tfour trig v(div) val=$&half rise=2 td=100n targ v(div) val=$&half rise=6 td=100n
  if tfour gt 0
    let ratio = $freq * tfour / 4
  else
    echo "div: no four DIV periods after 100 ns at $freq Hz, $level V peak"
    let ratio = 0
  end
  let deviation = abs(ratio - 16)
  echo "div: $freq Hz, $level V peak, $common V common mode, ratio $&ratio"
  if deviation gt $worstdev
    set worstdev = "$&deviation"
    set worst = "$&ratio"
    set worstfreq = $freq
    set worstlevel = $level
  end

  * Average supply currents over the same window
  meas tran idiv avg i(vdiv) from=100n to=160n
  meas tran ibuf avg i(vbuf) from=100n to=160n
  let idiv_ma = -idiv*1e3
  let ibuf_ma = -ibuf*1e3/2
  echo "div: divider $&idiv_ma mA, each tank buffer $&ibuf_ma mA"
  if idiv_ma gt $idivmax
    set idivmax = "$&idiv_ma"
  end
  if ibuf_ma gt $ibufmax
    set ibufmax = "$&ibuf_ma"
  end
  destroy all
end

* Report the worst case and the largest currents
let worst_ghz = $worstfreq / 1e9
echo "div_ratio = $worst"
echo "div_worst_ghz = $&worst_ghz"
echo "div_worst_amp_v = $worstlevel"
echo "idd_div_ma = $idivmax"
echo "idd_buf_ma = $ibufmax"
.endc

.end
