* RX forwarded-clock receiver, spine and common dividers

* The spine runs 800 um past sixteen lane taps. This slice's lane sits at the far end; the other fifteen
* taps are the deskew-line inputs of their lanes, each 1.5 fF: 0.36 fF of gate and wire measured on the
* deskew line, and an estimated 1.1 fF of local route.
.subckt rx_clock pad reset lane_clock clock_1g clock_2g vdd vss
Xtermination pad vdd vss rx_termination
Xreceiver pad clock_out vdd vss clock_receiver

* spine, four sections of 200 um
Rspine1 clock_out spine1 {20*res_scale}
Cspine1 spine1 vss {50f*wire_scale}
Ctaps1 spine1 vss {4*1.5f}
Rspine2 spine1 spine2 {20*res_scale}
Cspine2 spine2 vss {50f*wire_scale}
Ctaps2 spine2 vss {4*1.5f}
Rspine3 spine2 spine3 {20*res_scale}
Cspine3 spine3 vss {50f*wire_scale}
Ctaps3 spine3 vss {4*1.5f}
Rspine4 spine3 lane_clock {20*res_scale}
Cspine4 lane_clock vss {50f*wire_scale}
Ctaps4 lane_clock vss {3*1.5f}

* common dividers for the RX 4, 2 and 1 GHz clocks, taken before deskew
Xdivide2 clock_out reset clock_4g clock_4gb vdd vss clock_divider_free
Xdivide4 clock_4g reset clock_2g clock_2gb vdd vss clock_divider_free
Xdivide8 clock_2g reset clock_1g clock_1gb vdd vss clock_divider_free
.ends rx_clock
