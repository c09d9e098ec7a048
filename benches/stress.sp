Towlo stress bench: terminal voltages of the devices that the tank reaches, through every edge

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

.param code_from=0 code_to=7
vdd vdd 0 {vdd}
vss vss 0 0
ibias vss ibias 100u

* EN rises, falls and rises again, then the code steps while running
ven en_drive vss pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive vss pwl(0 {vdd*(code_from-2*floor(code_from/2))} 100n {vdd*(code_from-2*floor(code_from/2))}
+ 100.1n {vdd*(code_to-2*floor(code_to/2))})
vcode1 code1_drive vss pwl(0 {vdd*(floor(code_from/2)-2*floor(code_from/4))} 100n {vdd*(floor(code_from/2)-2*floor(code_from/4))}
+ 100.1n {vdd*(floor(code_to/2)-2*floor(code_to/4))})
vcode2 code2_drive vss pwl(0 {vdd*floor(code_from/4)} 100n {vdd*floor(code_from/4)} 100.1n {vdd*floor(code_to/4)})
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

* Devices with their drain, gate, source and bulk nets, and their group
* Group 1 holds every device with a terminal on the tank, its tail, the
* detector's inputs or the bank. Group 0 holds the tank buffers, whose
* inverters swing rail to rail by design and are reported beside the row.
set devices = ( core.mp1 core.mp2 core.mn1 core.mn2 mirror.msw mirror.mt det.mf1 det.mf2 det.mr1 )
set drains = ( tp tn tp tn xfront.tail xfront.xactive.xmirror.dt xfront.xactive.xdet.vdh xfront.xactive.xdet.vdh xfront.xactive.xdet.vdh )
set gates = ( tn tp tn tp xfront.xactive.xmirror.swg ibias tp tn xfront.xactive.xdet.cm )
set sources = ( vdd vdd xfront.tail xfront.tail xfront.xactive.xmirror.dt vss vdetp vdetp vdetn )
set bulks = ( vdd vdd vss vss vss vss vss vss vss )
set groups = ( 1 1 1 1 1 1 1 1 1 )
foreach side p n
  set devices = ( $devices buf{$side}.m1 buf{$side}.m2 buf{$side}.m3 buf{$side}.m5 buf{$side}.m6 )
  set drains = ( $drains xfront.xactive.xbuf{$side}.nn xfront.xactive.xbuf{$side}.a xfront.xactive.xbuf{$side}.a clk$side clk$side )
  set gates = ( $gates xfront.xactive.xbuf{$side}.x en xfront.xactive.xbuf{$side}.x xfront.xactive.xbuf{$side}.a xfront.xactive.xbuf{$side}.a )
  set sources = ( $sources vss xfront.xactive.xbuf{$side}.nn vdd vss vdd )
  set bulks = ( $bulks vss vss vdd vss vdd )
  set groups = ( $groups 0 0 0 0 0 )
end
set devices = ( $devices bank.mlf bank.mlk bank.mld )
set drains = ( $drains xfront.xbank.z xfront.xbank.vl xfront.xbank.vl )
set gates = ( $gates xfront.xbank.vr xfront.xbank.z xfront.xbank.enb )
set sources = ( $sources xfront.xbank.vl vss vss )
set bulks = ( $bulks vss vss vss )
set groups = ( $groups 1 1 1 )
set bank_nets = ( xfront.xbank.vl xfront.xbank.vr xfront.xbank.z xfront.xbank.enb )
set ends = ( )
foreach unit 0 1 2 3 4 5 6
  set devices = ( $devices bank.ms$unit bank.mla$unit bank.mlb$unit bank.mb{$unit}u bank.mb{$unit}k bank.mb{$unit}n bank.mh{$unit}n0 bank.mh{$unit}n1 bank.mh{$unit}p0 )
  set drains = ( $drains xfront.xbank.a$unit xfront.xbank.a$unit xfront.xbank.b$unit vdd xfront.xbank.gb$unit xfront.xbank.gb$unit xfront.xbank.g$unit xfront.xbank.xh$unit xfront.xbank.g$unit )
  set gates = ( $gates xfront.xbank.g$unit xfront.xbank.g$unit xfront.xbank.ge$unit xfront.xbank.x$unit xfront.xbank.vr xfront.xbank.ge$unit xfront.xbank.x$unit xfront.xbank.xd$unit xfront.xbank.x$unit )
  set sources = ( $sources xfront.xbank.b$unit xfront.xbank.gb$unit xfront.xbank.vl xfront.xbank.gb$unit xfront.xbank.vl xfront.xbank.vl xfront.xbank.xh$unit vss vdd )
  set bulks = ( $bulks vss vss vss vss vss vss vss vss vdd )
  set groups = ( $groups 1 1 1 1 1 1 1 1 1 )
  set bank_nets = ( $bank_nets xfront.xbank.a$unit xfront.xbank.b$unit xfront.xbank.g$unit xfront.xbank.ge$unit xfront.xbank.gb$unit xfront.xbank.x$unit xfront.xbank.xh$unit xfront.xbank.xd$unit )
  set ends = ( $ends xfront.xbank.a$unit xfront.xbank.b$unit )
end
let count = 85
let end_count = 14
set terms = ( gate-drain gate-source drain-source gate-bulk drain-bulk source-bulk )

let worst = 0
let buffer_worst = 0
let lowest_end = 10
set worst_at = none
set buffer_at = none
set lowest_at = none

* Code 0 stepping to 7, and code 7 stepping to 0, each through both EN edges
foreach run 0 7
  if $run = 0
    alterparam code_from = 0
    alterparam code_to = 7
  else
    alterparam code_from = 7
    alterparam code_to = 0
  end
  reset
  save tp tn vdd vss en ibias vdetp vdetn clkp clkn xfront.tail $bank_nets
  save xfront.xactive.xmirror.dt xfront.xactive.xmirror.swg xfront.xactive.xdet.vdh xfront.xactive.xdet.cm
  save xfront.xactive.xbufp.x xfront.xactive.xbufp.nn xfront.xactive.xbufp.a xfront.xactive.xbufn.x xfront.xactive.xbufn.nn xfront.xactive.xbufn.a
  tran 5p 130n 0 5p
  if length(time) < 10
    echo "stress: transient failed in the run from code $run"
    quit 1
  end

  * Every term of every device over the whole run, with its time
  let k = 1
  while k <= count
    set dnet = $drains[$&k]
    set gnet = $gates[$&k]
    set snet = $sources[$&k]
    set bnet = $bulks[$&k]
    let term1 = v($gnet) - v($dnet)
    let term2 = v($gnet) - v($snet)
    let term3 = v($dnet) - v($snet)
    let term4 = v($gnet) - v($bnet)
    let term5 = v($dnet) - v($bnet)
    let term6 = v($snet) - v($bnet)
    let device_worst = 0
    foreach term 1 2 3 4 5 6
      let magnitude = abs(term$term)
      let peak = vecmax(magnitude)
      let peak_time = vecmax(time * (magnitude ge peak))
      let peak_ns = peak_time * 1e9
      if peak > device_worst
        let device_worst = peak
      end
      if $groups[$&k] = 1
        if peak > worst
          let worst = peak
          set worst_at = "$devices[$&k] $terms[$term] at $&peak_ns ns, run from code $run"
        end
      else
        if peak > buffer_worst
          let buffer_worst = peak
          set buffer_at = "$devices[$&k] $terms[$term] at $&peak_ns ns, run from code $run"
        end
      end
    end
    echo "stress_point run=$run device=$devices[$&k] worst_v=$&device_worst"
    let k = k + 1
  end

  * Lowest switch end through every edge
  let k = 1
  while k <= end_count
    set node = $ends[$&k]
    let low = vecmin(v($node))
    let low_time = vecmax(time * (v($node) le low))
    let low_ns = low_time * 1e9
    if low < lowest_end
      let lowest_end = low
      set lowest_at = "$node at $&low_ns ns, run from code $run"
    end
    let k = k + 1
  end
  let tank_high = vecmax(v(tp))
  let tank_low = vecmin(v(tp))
  echo "stress: run from code $run, TP between $&tank_low and $&tank_high V"
  destroy all
end

echo "stress: worst tank-side term $worst_at"
echo "stress: worst buffer term $buffer_at"
echo "stress: lowest switch end $lowest_at"
echo "stress_max_v = $&worst"
echo "stress_buffer_max_v = $&buffer_worst"
echo "switch_end_min_v = $&lowest_end"
.endc
.end
