* TX divided clock spine to sixteen data lanes

* clock_4g, clock_4gb, clock_2g and clock_2gb each run on 800 um of 2 um wide upper metal in four sections beside
* the CK spine. The slice's data lane sits at the far end, and the other fifteen data lanes' serialiser pins hang
* along each net with lane_route of local route.
* pins_4g, pins_2g: the larger net of each pair for one data lane at tt (benches/lane/divided_clock_load.spice,
* 1.36 and 1.47 fF on clock_4g and clock_4gb, 3.14 and 2.29 fF on clock_2g and clock_2gb).
.subckt tx_divided_clock_spine clock_4g clock_4gb clock_2g clock_2gb lane_4g lane_4gb lane_2g lane_2gb vss
+ pins_4g=1.5f pins_2g=3.2f lane_route=7f
Xspine_4g clock_4g lane_4g vss tx_divided_clock_net lane_pins={pins_4g} lane_route={lane_route}
Xspine_4gb clock_4gb lane_4gb vss tx_divided_clock_net lane_pins={pins_4g} lane_route={lane_route}
Xspine_2g clock_2g lane_2g vss tx_divided_clock_net lane_pins={pins_2g} lane_route={lane_route}
Xspine_2gb clock_2gb lane_2gb vss tx_divided_clock_net lane_pins={pins_2g} lane_route={lane_route}
.ends tx_divided_clock_spine

* one net, sections as on the CK spine
.subckt tx_divided_clock_net root far vss lane_pins=1.5f lane_route=7f
R1 root tap1 {10*res_scale}
C1 tap1 vss {50f*wire_scale}
R2 tap1 tap2 {10*res_scale}
C2 tap2 vss {50f*wire_scale}
R3 tap2 tap3 {10*res_scale}
C3 tap3 vss {50f*wire_scale}
R4 tap3 far {10*res_scale}
C4 far vss {50f*wire_scale}

* the other fifteen data lanes
Cothers1 tap1 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers2 tap2 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers3 tap3 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers4 far vss {3*(lane_pins + lane_route*wire_scale)}
.ends tx_divided_clock_net
