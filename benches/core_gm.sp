Towlo core negative conductance at 2.4 GHz

vdd vdd 0 {vdd}

* tail mirror, 34:1 from 100 uA in fingers of 16.8 um as in towlo_mirror, without its enable switches
ibias 0 ndiode 100u
xmd ndiode ndiode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16.8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmt tail ndiode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=571.2 nf=34
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* core, with ammeters between its pins and the tank
xcore vdd 0 coretp coretn tail kick towlo_core
vsensep tp coretp dc 0
vsensen tn coretn dc 0
rkick kick 0 1k

* coil for the DC path
xcoil tp tn 0 towlo_coil

* differential test current, zero at DC
iprobep 0 tp dc 0 ac 1
iproben 0 tn dc 0 ac 1 180

.control
option num_threads=1
save tp tn tail vsensep#branch vsensen#branch
op
let cm_v = (v(tp) + v(tn)) / 2
let tail_v = v(tail)
echo "core_gm: tank common mode $&cm_v V, tail node $&tail_v V"

ac lin 1 2.4e9 2.4e9
let vdiff = v(tp) - v(tn)
let ycore = (vsensep#branch - vsensen#branch) / 2 / vdiff
let gneg = -real(ycore) * 1e3
let cneg = imag(ycore) / (2 * pi * 2.4e9) * 1e15
echo "core_gm: differential capacitance $&cneg fF"
echo "gneg_ms = $&gneg"
.endc
.end
