Towlo divider with a silent tank

.param vcm=1.0

vdd vdd 0 {vdd}

* Enable through the pin resistance
ven enpin 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enpin en 1k

* Bias mirror diode fed by the reference
ibias 0 nb 100u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=16.8 nf=2 ad=2.436 as=4.872 pd=17.98 ps=35.96
cnb nb 0 3p

* Tank at rest, no signal
vtp tpsrc 0 {vcm}
vtn tnsrc 0 {vcm}
rtp tpsrc tp 50
rtn tnsrc tn 50

* Tank buffers and pin loads
xbufp vdd 0 en tp clkp towlo_buf
xbufn vdd 0 en tn clkn towlo_buf
cclkp clkp 0 50f
cclkn clkn 0 50f

* Divider and CLKDIV load
xdiv vdd 0 en nb clkp clkn div towlo_div16
cdiv div 0 100f

.include spice/towlo_div16.spice

.control
set num_threads=1
save v(div) v(vdd) v(clkp) v(clkn)
tran 20p 400n 100n

* Report the rest imbalance the latches see, so mismatch shows in a figure
meas tran clkp_rest find v(clkp) at=395n
meas tran clkn_rest find v(clkn) at=395n
let offset_mv = (clkp_rest - clkn_rest)*1e3
echo "clk_offset_mv = $&offset_mv"

* Count DIV rising edges on a uniform grid after 100 ns
meas tran vsup find v(vdd) at=200n
let half = vsup/2
set threshold = $&half
linearize v(div)
let high = pos(v(div) - $threshold)
let count = length(high)
let last = count - 1
let lastbefore = count - 2
let later = high[1,$&last]
let earlier = high[0,$&lastbefore]
let rising = pos(later - earlier)
let edges = floor(mean(rising) * length(rising) + 0.5)
echo "divclk_edges = $&edges"
.endc

.end
