* TX serialiser 8:2

* Bit order. Each 2:1 stage shows its latched input `a` while its clock is high and its direct input `b`
* while the clock is low. The `a` latch is open while the clock is low, so it captures at the rising edge
* and holds through the high half. Stage inputs change after a rising edge of the stage clock, so within a
* stage clock period the direct input `b` is shown first (low half) and the latched input `a` second (high
* half, same word).
*   8:4 on clock_2g: the word changes 0 to 250 ps after a rising edge. data0 to data3 pass straight in
*   the low half, and data4 to data7, captured at the next rising edge, follow in the high half.
*   4:2 on clock_4g: each output shows its `b` stream first, so even = data0 2 4 6 and odd = data1 3 5 7.
*   retimer on ck: a flip-flop captures the even and odd bits of a 125 ps slot at the rising edge of ck.
*   The d0 latches open in the next ck low half, so the even bit is selected in the ck high half after
*   it. The odd bit waits half a period more and leaves through latches open while ck is high, so it is
*   selected in the ckb high half that follows, and each slot leaves as even then odd.
* The flip-flop samples the 4:2 outputs 125 ps after the clock_4g edge that moved them, so a divider delay
* plus 4:2 delay from about 15 to 90 ps keeps setup and hold, and every output latch finds its input
* settled when it opens, so d0 to d1b switch a clock-to-output delay after a ck edge.

.subckt tx_serialiser data0 data1 data2 data3 data4 data5 data6 data7 clock_2g clock_2gb clock_4g clock_4gb
+ ck ckb d0 d0b d1 d1b vdd vss

* 8:4, latched inputs open while clock_2g is low
Xlatch4 data4 clock_2gb clock_2g held4 vdd vss cmos_latch
Xlatch5 data5 clock_2gb clock_2g held5 vdd vss cmos_latch
Xlatch6 data6 clock_2gb clock_2g held6 vdd vss cmos_latch
Xlatch7 data7 clock_2gb clock_2g held7 vdd vss cmos_latch
Xmux04 held4 data0 clock_2g clock_2gb pair04 vdd vss cmos_mux2
Xmux15 held5 data1 clock_2g clock_2gb pair15 vdd vss cmos_mux2
Xmux26 held6 data2 clock_2g clock_2gb pair26 vdd vss cmos_mux2
Xmux37 held7 data3 clock_2g clock_2gb pair37 vdd vss cmos_mux2

* 4:2, latched inputs open while clock_4g is low
Xlatch26 pair26 clock_4gb clock_4g held26 vdd vss cmos_latch
Xlatch37 pair37 clock_4gb clock_4g held37 vdd vss cmos_latch
Xmux_even held26 pair04 clock_4g clock_4gb even vdd vss cmos_mux2
Xmux_odd held37 pair15 clock_4g clock_4gb odd vdd vss cmos_mux2

* retimer: flip-flop on the rising edge of ck, then the output latches
Xeven_master even ckb ck even_master vdd vss cmos_latch
Xeven_slave even_master ck ckb even_held vdd vss cmos_latch
Xodd_master odd ckb ck odd_master vdd vss cmos_latch
Xodd_slave odd_master ck ckb odd_slave vdd vss cmos_latch
Xodd_wait odd_slave ckb ck odd_held vdd vss cmos_latch

* output latches, one for each polarity so d0 and d0b (d1 and d1b) switch together
Xlatch_d0 even_held ckb ck d0 vdd vss cmos_latch
Xlatch_d0b even_held_bar ckb ck d0b vdd vss cmos_latch
Xlatch_d1 odd_held ck ckb d1 vdd vss cmos_latch
Xlatch_d1b odd_held_bar ck ckb d1b vdd vss cmos_latch

* complements ahead of the output latches
* nfin=2: one latch input, settles 40 ps before that latch opens
Neven_bar_n even_held_bar even_held vss vss nmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Neven_bar_p even_held_bar even_held vdd vdd pmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
* nfin=2: as even_held_bar
Nodd_bar_n odd_held_bar odd_held vss vss nmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Nodd_bar_p odd_held_bar odd_held vdd vdd pmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Cwire_even_held_bar even_held_bar vss {0.15f*wire_scale}
Cwire_odd_held_bar odd_held_bar vss {0.15f*wire_scale}
.ends tx_serialiser
