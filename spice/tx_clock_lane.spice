* TX forwarded-clock lane

* The replica selector sends d0 = 1 and d1 = 0, so the pad carries 1010 at 16 Gb/s, an 8 GHz clock that
* leaves through the data lane's own selector, pre-driver and driver.
.subckt tx_clock_lane ck ckb pad vdd vss
Xselector vdd vss vss vdd ck ckb out outb vdd vss tx_selector
Xpredriver out outb up down vdd vss tx_predriver
Xdriver up down driver_out vdd vss tx_driver

* pad route, as the data lane
Rroute driver_out pad {1*res_scale}
Croute driver_out vss {12f*wire_scale}
.ends tx_clock_lane
