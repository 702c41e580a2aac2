* TX data lane

.subckt tx_data_lane data0 data1 data2 data3 data4 data5 data6 data7 clock_2g clock_2gb clock_4g clock_4gb
+ ck ckb pad vdd vss
Xserialiser data0 data1 data2 data3 data4 data5 data6 data7 clock_2g clock_2gb clock_4g clock_4gb ck ckb
+ d0 d0b d1 d1b vdd vss tx_serialiser
Xselector d0 d0b d1 d1b ck ckb out outb vdd vss tx_selector
Xpredriver out outb up down vdd vss tx_predriver
Xdriver up down driver_out vdd vss tx_driver

* pad route, 60 um of wide top metal to the bump
Rroute driver_out pad {1*res_scale}
Croute driver_out vss {12f*wire_scale}
.ends tx_data_lane
