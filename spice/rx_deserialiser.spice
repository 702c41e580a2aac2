* rx_deserialiser

.subckt rx_deserialiser even odd lane_clock slip reset data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd vss

* lane clock complement
* nfin=2: drives the one retime latch
Nclockp lane_clockb lane_clock vdd vdd pmos_lvt l=21n nfin=2
Nclockn lane_clockb lane_clock vss vss nmos_lvt l=21n nfin=2

* divide the lane clock by 2 and 4; a slip moves the byte by one even/odd pair
xdivide4 lane_clock reset slip clock_4g clock_4gb vdd vss clock_divider
xdivide2 clock_4g reset clock_2g clock_2gb vdd vss clock_divider_free

* retime even onto the odd window
* The latch opens at the falling edge and closes at the next rising edge, so even
* then changes with odd and both are sampled together half a period later.
xeven even lane_clockb lane_clock even_late vdd vss cmos_latch

* split each stream by 2 on clock_4g, both halves changing after its falling edge
xeven_a1 even_late clock_4gb clock_4g even_a1 vdd vss cmos_latch
xeven_a2 even_a1 clock_4g clock_4gb even_a2 vdd vss cmos_latch
xeven_a3 even_a2 clock_4gb clock_4g even_a vdd vss cmos_latch
xeven_b1 even_late clock_4g clock_4gb even_b1 vdd vss cmos_latch
xeven_b2 even_b1 clock_4gb clock_4g even_b vdd vss cmos_latch
xodd_a1 odd clock_4gb clock_4g odd_a1 vdd vss cmos_latch
xodd_a2 odd_a1 clock_4g clock_4gb odd_a2 vdd vss cmos_latch
xodd_a3 odd_a2 clock_4gb clock_4g odd_a vdd vss cmos_latch
xodd_b1 odd clock_4g clock_4gb odd_b1 vdd vss cmos_latch
xodd_b2 odd_b1 clock_4gb clock_4g odd_b vdd vss cmos_latch

* split again on clock_2g, all outputs valid around its rising edge
* The newer half needs one latch only: it holds from its own change until the next falling edge.
xbyte0 even_a clock_2g clock_2gb even_a_high vdd vss cmos_latch
xbyte0_late even_a_high clock_2gb clock_2g data0 vdd vss cmos_latch
xbyte1 odd_a clock_2g clock_2gb odd_a_high vdd vss cmos_latch
xbyte1_late odd_a_high clock_2gb clock_2g data1 vdd vss cmos_latch
xbyte2 even_b clock_2g clock_2gb even_b_high vdd vss cmos_latch
xbyte2_late even_b_high clock_2gb clock_2g data2 vdd vss cmos_latch
xbyte3 odd_b clock_2g clock_2gb odd_b_high vdd vss cmos_latch
xbyte3_late odd_b_high clock_2gb clock_2g data3 vdd vss cmos_latch
xbyte4 even_a clock_2gb clock_2g data4 vdd vss cmos_latch
xbyte5 odd_a clock_2gb clock_2g data5 vdd vss cmos_latch
xbyte6 even_b clock_2gb clock_2g data6 vdd vss cmos_latch
xbyte7 odd_b clock_2gb clock_2g data7 vdd vss cmos_latch

.ends
