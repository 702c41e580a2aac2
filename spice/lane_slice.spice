* coulane transistor slice: one data lane and the forwarded-clock lane, both ends

* Supplies are split so the bench can charge each group: the TX data lane, the TX clock lane, the TX shared
* clock path, the RX data lane and the RX clock path.
.subckt lane_slice clock_in reset data0 data1 data2 data3 data4 data5 data6 data7
+ aggressor1_tx aggressor2_tx aggressor1_rx aggressor2_rx
+ clock_aggressor1_tx clock_aggressor2_tx clock_aggressor1_rx clock_aggressor2_rx
+ even_code0 even_code1 even_code2 even_code3 even_code4 even_code5 even_code6
+ odd_code0 odd_code1 odd_code2 odd_code3 odd_code4 odd_code5 odd_code6
+ deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ slip rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_clock_2g
+ tx_pad rx_pad tx_clock_pad rx_clock_pad tx_word_clock rx_word_clock
+ vdd_tx_data vdd_tx_clock vdd_tx_shared vdd_rx_data vdd_rx_clock vss

* TX clock buffer, dividers and divided clock buffers, shared by all lanes
Xclocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb tx_word_clock vdd_tx_shared vss
+ tx_clocking

* TX clock spine to seventeen lanes
Xspine ck ckb lane_ck lane_ckb vss tx_clock_spine

* TX divided clock spine to sixteen data lanes
Xdivided_spine clock_4g clock_4gb clock_2g clock_2gb lane_4g lane_4gb lane_2g lane_2gb vss tx_divided_clock_spine

* TX data lane and clock lane
Xtx_data data0 data1 data2 data3 data4 data5 data6 data7 lane_2g lane_2gb lane_4g lane_4gb lane_ck lane_ckb
+ tx_pad vdd_tx_data vss tx_data_lane
Xtx_clock lane_ck lane_ckb tx_clock_pad vdd_tx_clock vss tx_clock_lane

* package channels, the clock on an identical trace
Xchannel tx_pad rx_pad aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss package_channel
Xclock_channel tx_clock_pad rx_clock_pad clock_aggressor1_tx clock_aggressor1_rx clock_aggressor2_tx
+ clock_aggressor2_rx vss package_channel

* RX clock path and data lane
Xrx_clock rx_clock_pad reset lane_clock rx_word_clock rx_clock_2g_common vdd_rx_clock vss rx_clock
Xrx_data rx_pad lane_clock
+ even_code0 even_code1 even_code2 even_code3 even_code4 even_code5 even_code6
+ odd_code0 odd_code1 odd_code2 odd_code3 odd_code4 odd_code5 odd_code6
+ deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ slip reset vdd_rx_data rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_clock_2g
+ vdd_rx_data vss rx_data_lane
.ends lane_slice
