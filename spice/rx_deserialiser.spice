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
* It stays the static latch with which the slicer's resolve time was measured.
xeven even lane_clockb lane_clock even_late vdd vss cmos_latch

* split each stream by 2 on clock_4g, both halves changing after its falling edge
* Every later stage keeps its state on a gate for at most half a clock_2g period.
xeven_a even_late clock_4g clock_4gb even_a_early vdd vss c2mos_flop
xeven_a_late even_a_early clock_4gb clock_4g even_a vdd vss c2mos_latch
xeven_b even_late clock_4gb clock_4g even_b vdd vss c2mos_flop
xodd_a odd clock_4g clock_4gb odd_a_early vdd vss c2mos_flop
xodd_a_late odd_a_early clock_4gb clock_4g odd_a vdd vss c2mos_latch
xodd_b odd clock_4gb clock_4g odd_b vdd vss c2mos_flop

* split again on clock_2g, all outputs valid around its rising edge
* The older half is taken at the falling edge. The newer half needs one latch only,
* because it holds from its own change until the next falling edge.
xbyte0 even_a clock_2gb clock_2g data0 vdd vss c2mos_flop
xbyte1 odd_a clock_2gb clock_2g data1 vdd vss c2mos_flop
xbyte2 even_b clock_2gb clock_2g data2 vdd vss c2mos_flop
xbyte3 odd_b clock_2gb clock_2g data3 vdd vss c2mos_flop
xbyte4 even_a clock_2gb clock_2g data4 vdd vss c2mos_latch
xbyte5 odd_a clock_2gb clock_2g data5 vdd vss c2mos_latch
xbyte6 even_b clock_2gb clock_2g data6 vdd vss c2mos_latch
xbyte7 odd_b clock_2gb clock_2g data7 vdd vss c2mos_latch

.ends
