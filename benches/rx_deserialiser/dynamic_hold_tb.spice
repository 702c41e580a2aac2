dynamic hold of the deserialiser's flop and latch cells

* supply
vsupply vdd 0 {vdd}

* inputs settled high and low, driven through a bench source resistance
vhigh high_source 0 pwl(0 0 50p 0 65p {vdd})
rhigh high_source high {500*res_scale}
vlow low_source 0 pwl(0 {vdd} 50p {vdd} 65p 0)
rlow low_source low {500*res_scale}

* close the latches and the flops' masters at 200 ps and keep them closed
vlatch latch_clock 0 pwl(0 {vdd} 200p {vdd} 215p 0)
vlatchb latch_clockb 0 pwl(0 0 200p 0 215p {vdd})
vflop flop_clock 0 pwl(0 0 200p 0 215p {vdd})
vflopb flop_clockb 0 pwl(0 {vdd} 200p {vdd} 215p 0)

* cells under test, each loaded by one flop input
xlatch_high high latch_clock latch_clockb latch_high vdd 0 c2mos_latch
xlatch_low low latch_clock latch_clockb latch_low vdd 0 c2mos_latch
xflop_high high flop_clock flop_clockb flop_high vdd 0 c2mos_flop
xflop_low low flop_clock flop_clockb flop_low vdd 0 c2mos_flop
xload_latch_high latch_high 0 vdd load1 vdd 0 c2mos_flop
xload_latch_low latch_low 0 vdd load2 vdd 0 c2mos_flop
xload_flop_high flop_high 0 vdd load3 vdd 0 c2mos_flop
xload_flop_low flop_low 0 vdd load4 vdd 0 c2mos_flop

* start from zero charge, as the deserialiser bench does
.option rshunt=1e12
.tran 1p 2.2n uic

* stored nodes just after closing and 2 ns later
.meas tran latch_x_high_start_mv find par('1000*v(xlatch_high.x)') at=250p
.meas tran latch_x_high_end_mv find par('1000*v(xlatch_high.x)') at=2.2n
.meas tran latch_x_low_start_mv find par('1000*v(xlatch_low.x)') at=250p
.meas tran latch_x_low_end_mv find par('1000*v(xlatch_low.x)') at=2.2n
.meas tran flop_x_high_start_mv find par('1000*v(xflop_high.x)') at=250p
.meas tran flop_x_high_end_mv find par('1000*v(xflop_high.x)') at=2.2n
.meas tran flop_x_low_start_mv find par('1000*v(xflop_low.x)') at=250p
.meas tran flop_x_low_end_mv find par('1000*v(xflop_low.x)') at=2.2n

.end
