Towlo stress bench: terminal voltages of the devices that the tank reaches

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code=0
vdd vdd 0 {vdd}
vss vss 0 0
ibias vss ibias 100u

* enable and code pins through 1 kohm
ven en_drive vss pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive vss {vdd*(code-2*floor(code/2))}
vcode1 code1_drive vss {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drive vss {vdd*floor(code/4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

xfront vdd vss ibias en code0 code1 code2 tp tn nb kick clkp clkn vdetp vdetn towlo_front
xdiv vdd vss en nb clkp clkn clkdiv towlo_div16

* pin loads
cclkp clkp vss 50f
cclkn clkn vss 50f
cclkdiv clkdiv vss 100f
cdetp vdetp vss 10p
rdetp vdetp vss 1meg
cdetn vdetn vss 10p
rdetn vdetn vss 1meg

.control
set num_threads=1

* Devices on the tank, with their drain, gate and source nets
* The bank's internal nets keep their names in the drawn cell, where they are
* labelled. The tail switch in the mirror is left out: its gate sits at VDD and
* TAIL never goes below VSS, so it cannot exceed the supply.
set devices = ( core.mp1 core.mp2 core.mn1 core.mn2 bufp.m1 bufp.m3 bufn.m1 bufn.m3 det.mf1 det.mf2 det.mr1 )
set drains = ( tp tn tp tn xfront.xactive.xbufp.nn xfront.xactive.xbufp.a xfront.xactive.xbufn.nn xfront.xactive.xbufn.a xfront.xactive.xdet.vdh xfront.xactive.xdet.vdh xfront.xactive.xdet.vdh )
set gates = ( tn tp tn tp xfront.xactive.xbufp.x xfront.xactive.xbufp.x xfront.xactive.xbufn.x xfront.xactive.xbufn.x tp tn xfront.xactive.xdet.cm )
set sources = ( vdd vdd xfront.tail xfront.tail vss vdd vss vdd vdetp vdetp vdetn )
set bank_nets = ( xfront.xbank.cm xfront.xbank.vl )
foreach unit 0 1 2 3 4 5 6
  set devices = ( $devices bank.ms$unit bank.mb{$unit}u bank.mb{$unit}n bank.mla$unit bank.mlb$unit )
  set drains = ( $drains xfront.xbank.a$unit xfront.xbank.cm xfront.xbank.gb$unit xfront.xbank.a$unit xfront.xbank.b$unit )
  set gates = ( $gates xfront.xbank.g$unit xfront.xbank.x$unit xfront.xbank.g$unit xfront.xbank.g$unit xfront.xbank.g$unit )
  set sources = ( $sources xfront.xbank.b$unit xfront.xbank.gb$unit xfront.xbank.vl xfront.xbank.vl xfront.xbank.vl )
  set bank_nets = ( $bank_nets xfront.xbank.a$unit xfront.xbank.b$unit xfront.xbank.g$unit xfront.xbank.x$unit xfront.xbank.gb$unit )
end
let count = 46

let worst = 0
set worst_device = none
set worst_pair = none
set worst_code = none

* Run the widest swing (code 0, every switch off), one on unit, and every unit on
foreach step 0 1 7
  alterparam code = $step
  reset
  save tp tn vdd vss vdetp vdetn xfront.tail $bank_nets
  save xfront.xactive.xbufp.x xfront.xactive.xbufp.nn xfront.xactive.xbufp.a xfront.xactive.xbufn.x xfront.xactive.xbufn.nn xfront.xactive.xbufn.a
  save xfront.xactive.xdet.vdh xfront.xactive.xdet.cm
  tran 5p 115n 0 5p
  if length(time) < 10
    echo "stress: transient failed at code $step"
    quit 1
  end

  * Take the settled window, after the slowest wake-up
  * Word lists index from 1.
  let k = 1
  while k <= count
    set dnet = $drains[$&k]
    set gnet = $gates[$&k]
    set snet = $sources[$&k]
    let vgd = v($gnet) - v($dnet)
    let vgs = v($gnet) - v($snet)
    let vds = v($dnet) - v($snet)
    let window = (time ge 100n) * (time le 115n)
    let gd = vecmax(abs(vgd) * window)
    let gs = vecmax(abs(vgs) * window)
    let ds = vecmax(abs(vds) * window)
    echo "stress_point code=$step device=$devices[$&k] gd_v=$&gd gs_v=$&gs ds_v=$&ds"
    if gd > worst
      let worst = gd
      set worst_device = $devices[$&k]
      set worst_pair = gate-drain
      set worst_code = $step
    end
    if gs > worst
      let worst = gs
      set worst_device = $devices[$&k]
      set worst_pair = gate-source
      set worst_code = $step
    end
    if ds > worst
      let worst = ds
      set worst_device = $devices[$&k]
      set worst_pair = drain-source
      set worst_code = $step
    end
    let k = k + 1
  end
  let swing = vecmax(abs(v(tp) - v(tn)) * window)
  echo "stress: code $step differential peak $&swing V"
  destroy all
end

echo "stress: worst device $worst_device, $worst_pair, code $worst_code"
echo "stress_max_v = $&worst"
.endc
.end
