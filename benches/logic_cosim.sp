Towlo self-test logic in co-simulation, 16-cycle window, 150 MHz divider clock

.include spice/towlo_logic.spice

* Load the compiled logic (rtl/build_cosim.sh)
.model towlo_logic_vvp d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/towlo_selftest.vvp"]

* Feed the supply
vsupply vdd 0 {vdd}

* Drive the clocks through 50 Ohm
vref refclk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refclk_src refclk 50
vdiv divclk_src 0 pulse(0 {vdd} 1.3n 100p 100p 3.2333n 6.6667n)
rdiv divclk_src divclk 50

* Raise EN, then TM, through 1 kOhm
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 1k
vtm tm_src 0 pwl(0 0 40n 0 40.1n {vdd})
rtm tm_src tm 1k

* Tie the static pins through 1 kOhm (16-cycle window, LO 20, HI 28)
rwin0 win0 0 1k
rwin1 win1 0 1k
rlo0 lo0 0 1k
rlo1 lo1 0 1k
rlo2 lo2 vdd 1k
rlo3 lo3 0 1k
rlo4 lo4 vdd 1k
rlo5 lo5 0 1k
rlo6 lo6 0 1k
rlo7 lo7 0 1k
rlo8 lo8 0 1k
rlo9 lo9 0 1k
rlo10 lo10 0 1k
rlo11 lo11 0 1k
rlo12 lo12 0 1k
rlo13 lo13 0 1k
rlo14 lo14 0 1k
rlo15 lo15 0 1k
rlo16 lo16 0 1k
rhi0 hi0 0 1k
rhi1 hi1 0 1k
rhi2 hi2 vdd 1k
rhi3 hi3 vdd 1k
rhi4 hi4 vdd 1k
rhi5 hi5 0 1k
rhi6 hi6 0 1k
rhi7 hi7 0 1k
rhi8 hi8 0 1k
rhi9 hi9 0 1k
rhi10 hi10 0 1k
rhi11 hi11 0 1k
rhi12 hi12 0 1k
rhi13 hi13 0 1k
rhi14 hi14 0 1k
rhi15 hi15 0 1k
rhi16 hi16 0 1k

* Place the logic and load PASS
xlogic vdd 0 refclk divclk en tm win0 win1
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 lo16
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 hi14 hi15 hi16
+ pass towlo_logic
cpass pass 0 100f

.control
* Run 700 ns, well past the result at about 450 ns
save v(vdd) v(pass) v(xlogic.known)
save v(xlogic.count0) v(xlogic.count1) v(xlogic.count2) v(xlogic.count3) v(xlogic.count4)
save v(xlogic.count5) v(xlogic.count6) v(xlogic.count7) v(xlogic.count8) v(xlogic.count9)
save v(xlogic.count10) v(xlogic.count11) v(xlogic.count12) v(xlogic.count13) v(xlogic.count14)
save v(xlogic.count15) v(xlogic.count16)
tran 10p 700n

* Read PASS before the window closes and at the end
let half = v(vdd)[length(v(vdd)) - 1] / 2
let last = length(time) - 1
let pass_early = vecmax(v(pass) * (time lt 400n))
let pass_end = v(pass)[last]
let known_least = vecmin(v(xlogic.known) + v(vdd) * (time lt 50n))

* Weigh the count probes
let count = 0
let weight = 1
let bad = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let level = v(xlogic.count$bit)[last]
  if abs(level - half) lt 0.8 * half
    let bad = 1
  end
  let count = count + weight * (level gt half)
  let weight = weight * 2
end

* Print the figures only from a clean run
* The logic must report a known PASS from TM rising to the end, PASS must
* still be low before the window closes, and every level must sit near a
* rail. A missing .vvp file or flops never reset give no figure at all.
let rail = abs(pass_end - half) gt 0.8 * half
let known = known_least gt 1.6 * half
if bad eq 0 and rail and known and pass_early lt 0.2 * half
  let pass = pass_end gt half
  echo "pass = $&pass"
  echo "count = $&count"
else
  echo "error: logic not running, outputs unknown or PASS high too early"
end
.endc

.end
