TX lane divided clock load
* One data lane on each of clock_4g, clock_4gb, clock_2g and clock_2gb, each at the clock's mid level with its
* complement and every other clock at rest, at the 4 GHz clock's rate.
Vsupply supply 0 {vdd}

* drive clock_4g
V4g a_4g 0 dc {vdd/2} ac 1
Xlane_4g supply 0 0 supply 0 0 0 0 0 supply a_4g supply 0 supply a_pad supply 0 tx_data_lane
Ra_pad a_pad 0 50

* drive clock_4gb
V4gb b_4gb 0 dc {vdd/2} ac 1
Xlane_4gb supply 0 0 supply 0 0 0 0 0 supply 0 b_4gb 0 supply b_pad supply 0 tx_data_lane
Rb_pad b_pad 0 50

* drive clock_2g
V2g c_2g 0 dc {vdd/2} ac 1
Xlane_2g supply 0 0 supply 0 0 0 0 c_2g supply 0 supply 0 supply c_pad supply 0 tx_data_lane
Rc_pad c_pad 0 50

* drive clock_2gb
V2gb d_2gb 0 dc {vdd/2} ac 1
Xlane_2gb supply 0 0 supply 0 0 0 0 0 d_2gb 0 supply 0 supply d_pad supply 0 tx_data_lane
Rd_pad d_pad 0 50

.include $ROOT/spice/tx_serialiser.spice
.include $ROOT/spice/tx_data_lane.spice
.ac lin 1 4e9 4e9
.control
run
let load_4g = imag(-i(v4g)) / (2 * 3.14159265 * 4e9)
let load_4gb = imag(-i(v4gb)) / (2 * 3.14159265 * 4e9)
let load_2g = imag(-i(v2g)) / (2 * 3.14159265 * 4e9)
let load_2gb = imag(-i(v2gb)) / (2 * 3.14159265 * 4e9)
print load_4g load_4gb load_2g load_2gb
quit
.endc
.end
