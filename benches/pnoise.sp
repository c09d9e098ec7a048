Towlo phase-noise estimate: Leeson from .noise at the operating point

.include spice/towlo_front.spice
.include spice/towlo_div16.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enable and code 3 through 1 kohm
ven en_drive 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vcode0 code0_drive 0 {vdd}
vcode1 code1_drive 0 {vdd}
vcode2 code2_drive 0 0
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

* Probe the tank with a differential test current, zero at DC
iprobep 0 tp dc 0 ac 1
iproben 0 tn dc 0 ac 1 180

* A second coil alone, for its Q and for kT at this temperature
* The 1 Gohm ties give its ends a DC path; they add nothing at 2.4 GHz.
xcoilref coila coilb 0 towlo_coil
rtiea coila 0 1g
rtieb coilb 0 1g
iprobecoil 0 coila dc 0 ac 1
iprobecoilb 0 coilb dc 0 ac 1 180

.control
* oscillation frequency and amplitude
save tp tn coila coilb
tran 5p 80n 0 5p
let vdiff = v(tp) - v(tn)
meas tran swing pp vdiff from=65n to=80n
meas tran first when vdiff=0 rise=1 td=65n
meas tran last when vdiff=0 rise=21 td=65n
let f0 = 20 / (last - first)
let amplitude = swing / 2
set fstart = "$&f0"
set amp = "$&amplitude"

* tank and coil impedance at f0, at the operating point
ac lin 1 $fstart $fstart
let ztank = mag(v(tp) - v(tn))
let omega = 2 * pi * $fstart
let zcoil = v(coila) - v(coilb)
let lcoil = imag(zcoil) / omega
let qcoil = imag(zcoil) / real(zcoil)
let rcoil = real(zcoil)
set ztank = "$&ztank"
set lcoil = "$&lcoil"
set qcoil = "$&qcoil"
set rcoil = "$&rcoil"

* noise of the tank port and of the reference coil
save all
noise v(tp,tn) iprobep lin 1 $fstart $fstart
let tanknoise = noise1.onoise_spectrum
set tanknoise = "$&tanknoise"
noise v(coila,coilb) iprobecoil lin 1 $fstart $fstart
let coilnoise = noise2.onoise_spectrum
set coilnoise = "$&coilnoise"

* Leeson estimate at 1 MHz
let fourkt = $coilnoise^2 / $rcoil
let parallel = $qcoil * 2 * pi * $fstart * $lcoil
let inoise2 = ($tanknoise / $ztank)^2
let factor = inoise2 * parallel / fourkt
let power = $amp^2 / 2 / parallel
let ratio = (factor * fourkt / 2 / power) * ($fstart / (2 * $qcoil * 1e6))^2
let pn_1mhz_dbc = 10 * log10(ratio)
echo "pnoise: f0 $fstart Hz, amplitude $amp V, coil Q $qcoil, R_p $&parallel ohm, noise factor $&factor"
print pn_1mhz_dbc
.endc
.end
