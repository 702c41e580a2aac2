TX lane clock load at 8 GHz
* The data lane and the clock lane on CK, at the clock's mid level, with every other clock at rest.
Vsupply supply 0 {vdd}
Vck ck 0 dc {vdd/2} ac 1
Vckb ckb 0 dc {vdd/2}
Xdata supply 0 0 supply 0 0 0 0 0 supply 0 supply ck ckb pad supply 0 tx_data_lane
Xclock ck ckb clock_pad supply 0 tx_clock_lane
Rpad pad 0 50
Rclock_pad clock_pad 0 50
.include $ROOT/spice/tx_serialiser.spice
.include $ROOT/spice/tx_data_lane.spice
.include $ROOT/spice/tx_clock_lane.spice
.ac lin 1 8e9 8e9
.control
run
let load = imag(-i(vck)) / (2 * 3.14159265 * 8e9)
print load
quit
.endc
.end
