Towlo self-biased buffer testbench

.param vcm=1.0

vdd vdd 0 {vdd}

* Enable through the pin resistance
ven enpin 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 1 2)
ren enpin en 1k

* Bias mirror diode, fed from the enable edge and charging 3 pF as in the macro
ibias 0 nb dc 100u pwl(0 0 5n 0 5.1n 100u)
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=16.8 nf=2 ad=2.436 as=4.872 pd=17.98 ps=35.96
cnb nb 0 3p

* Tank at rest through its source resistance
vtp tpsrc 0 {vcm}
vtn tnsrc 0 {vcm}
rtp tpsrc tp 50
rtn tnsrc tn 50

* Tank buffers loaded by the pins and the divider
xbufp vdd 0 en tp clkp towlo_buf
xbufn vdd 0 en tn clkn towlo_buf
cclkp clkp 0 50f
cclkn clkn 0 50f
xdiv vdd 0 en nb clkp clkn div towlo_div16
cdiv div 0 100f

* Probe currents, zero at DC, at each inverter's input and output
iinx 0 xbufp.x dc 0 ac 0
iout 0 xbufp.a dc 0 ac 0
icinx 0 xdiv.xconv.x dc 0 ac 0
icout 0 xdiv.xconv.a dc 0 ac 0

.include spice/towlo_div16.spice

.control
set num_threads=1

* Settle each bias node from the enable edge
save v(en) v(vdd) v(xbufp.x) v(xbufn.x) v(xdiv.xconv.x) v(xbufp.a) v(xdiv.xconv.a)
tran 10p 200n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran ten when v(en)=$&half rise=1
let worst = 0
foreach node xbufp.x xbufn.x xdiv.xconv.x
  meas tran vfinal find v($node) at=200n
  let band = abs(v($node) - vfinal) - 0.05*vfinal
  meas tran tleave when band=0 cross=LAST
  let start = (tleave - ten)*1e9
  echo "bias $node settles $&start ns after EN"
  if start gt worst
    let worst = start
  end
end
echo "start_ns = $&worst"

* Return ratio of each inverter from its two-node impedance matrix
set pmworst = 360
foreach which 1 2
  if $which = 1
    set injectx = iinx
    set injecto = iout
    set nodex = xbufp.x
    set nodeo = xbufp.a
  else
    set injectx = icinx
    set injecto = icout
    set nodex = xdiv.xconv.x
    set nodeo = xdiv.xconv.a
  end
  alter $injectx acmag = 1
  alter $injecto acmag = 0
  ac dec 40 1e5 2e11
  let zxx = v($nodex)
  let zox = v($nodeo)
  set first = $curplot
  alter $injectx acmag = 0
  alter $injecto acmag = 1
  ac dec 40 1e5 2e11
  let zxo = v($nodex)
  let zoo = v($nodeo)
  let zdet = {$first}.zxx*zoo - zxo*{$first}.zox
  let yxx = zoo/zdet
  let yxo = -zxo/zdet
  let yox = -{$first}.zox/zdet
  let yoo = {$first}.zxx/zdet
  let gmloop = yox - yxo
  let zpassive = -yxo/(yxx*yoo - yxo*yxo)
  let loop = gmloop*zpassive
  let loopmag = mag(loop)
  let loopphase = cph(loop)*180/pi
  meas ac fcross when loopmag=1 fall=1
  meas ac phcross find loopphase at=fcross
  meas ac gaindc find loopmag at=1e5
  let pm = 180 + phcross
  echo "loop $nodex dc gain $&gaindc, crossing $&fcross Hz, margin $&pm deg"
  if pm lt $pmworst
    set pmworst = "$&pm"
  end
  alter $injecto acmag = 0
end
echo "pm_deg = $pmworst"
.endc

.end
