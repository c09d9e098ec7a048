Towlo start-up loop gain at code 7

* The front of towlo_front, with ammeters between the core and the tank
.include spice/towlo_div16.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* enabled, code 7, static pins through 1 kohm
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vcode code_drive 0 dc {vdd}
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k

xmirror vdd 0 ibias en nb kick tailm towlo_mirror
vtailsense tail tailm dc 0
xcore vdd 0 coretp coretn tail kick towlo_core
vsensep tp coretp dc 0
vsensen tn coretn dc 0
xbank vdd 0 en tp tn code0 code1 code2 towlo_bank
xcoil tp tn 0 towlo_coil
xbufp vdd 0 en tp clkp towlo_buf
xbufn vdd 0 en tn clkn towlo_buf
xdet vdd 0 en kick nb tp tn vdetp vdetn towlo_det
xdiv vdd 0 en nb clkp clkn clkdiv towlo_div16

* wire loads as in the front
cwtp tp 0 30f
cwtn tn 0 30f
cwtail tail 0 15f
cwnb nb 0 40f
cwkick kick 0 8f
cwclkp clkp 0 10f
cwclkn clkn 0 10f

* pin loads
cclkp clkp 0 50f
cclkn clkn 0 50f
cclkdiv clkdiv 0 100f
cdetp vdetp 0 10p
rdetp vdetp 0 1meg
cdetn vdetn 0 10p
rdetn vdetn 0 1meg

* differential test current, zero at DC
iprobep 0 tp dc 0 ac 1
iproben 0 tn dc 0 ac 1 180

.control
save tp tn vsensep#branch vsensen#branch vtailsense#branch tail nb
op
let tail_v = v(tail)
let itail_ma = vtailsense#branch * 1e3
print itail_ma
let nb_v = v(nb)
let cm_v = (v(tp) + v(tn)) / 2
echo "startup: tank common mode $&cm_v V, tail node $&tail_v V, NB $&nb_v V"

* Find where the whole tank's susceptance crosses zero
ac lin 801 1.6e9 3.2e9
let vdiff = v(tp) - v(tn)
let ytotal = 1 / vdiff
let ycore = (vsensep#branch - vsensen#branch) / 2 / vdiff
let btotal = imag(ytotal)
let gtotal_f = real(ytotal)
let gcore_f = real(ycore)
meas ac fzero when btotal=0 cross=1
meas ac gtotal find gtotal_f at=fzero
meas ac gcore find gcore_f at=fzero
let grest = gtotal - gcore
let loop_gain = -gcore / grest
let gcore_ms = -gcore * 1e3
let grest_ms = grest * 1e3
let fzero_ghz = fzero / 1e9
echo "startup: core -$&gcore_ms mS against the tank's $&grest_ms mS at $&fzero_ghz GHz"
print loop_gain
.endc
.end
