* tx_clocking

.subckt tx_clocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd vss

* buffer the 8 GHz clock onto the lane spine
xbuffer clock_in ck ckb vdd vss tx_clock_buffer

* divide freely to 4, 2 and 1 GHz
* The TX dividers never slip, so they are the free divider and reset only sets the start phase. The first
* divider takes the clock ahead of the 8 GHz buffer, so the divided clocks' own buffers and spines take the place
* of that buffer's delay and the 4:2 outputs stay inside the retimer's window at every corner.
xdivide4 clock_in reset divided_4g divided_4gb vdd vss clock_divider_free
xdivide2 divided_4g reset divided_2g divided_2gb vdd vss clock_divider_free
xdivide1 divided_2g reset clock_1g clock_1gb vdd vss clock_divider_free

* buffer the 4 and 2 GHz clocks onto their spines
xtree_4g divided_4g divided_4gb clock_4g clock_4gb vdd vss tx_divided_clock_buffer
xtree_2g divided_2g divided_2gb clock_2g clock_2gb vdd vss tx_divided_clock_buffer

.ends
