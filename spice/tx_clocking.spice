* tx_clocking

.subckt tx_clocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd vss

* buffer the 8 GHz clock onto the lane spine
xbuffer clock_in ck ckb vdd vss tx_clock_buffer

* divide freely to 4, 2 and 1 GHz
* The TX dividers never slip, so slip is tied low and reset only sets the start phase.
xdivide4 ck reset vss clock_4g clock_4gb vdd vss clock_divider
xdivide2 clock_4g reset vss clock_2g clock_2gb vdd vss clock_divider
xdivide1 clock_2g reset vss clock_1g clock_1gb vdd vss clock_divider

.ends
