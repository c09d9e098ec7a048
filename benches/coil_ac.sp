Towlo coil bench: differential impedance from 0.5 to 10 GHz

.include ../build/coil/towlo_coil.spice

* The winding's metal resistors take these three parameters from the kit's
* combined library. Set them here at the kit's typical values so that plain
* ngspice runs the coil without the library.
.param sw_sky130_fd_pr__res_generic_m5_rs=0.0275
.param tc1sky130_fd_pr__res_generic_m5=3.5e-3
.param tc2sky130_fd_pr__res_generic_m5=-7.5e-7
.temp 27

* balanced drive, SUB grounded
vp a 0 dc 0 ac 0.5
vn b 0 dc 0 ac 0.5 180
xcoil a b 0 towlo_coil

.control
set num_threads=1
ac lin 951 0.5g 10g
let ydiff = (i(vn) - i(vp)) / 2
let zdiff = 1 / ydiff
let z_re = real(zdiff)
let z_im = imag(zdiff)
set wr_singlescale
set wr_vecnames
wrdata coil_z.data z_re z_im
.endc
.end
