* RX data lane

.subckt rx_data_lane pad clock_in
+ even_code0 even_code1 even_code2 even_code3 even_code4 even_code5 even_code6
+ odd_code0 odd_code1 odd_code2 odd_code3 odd_code4 odd_code5 odd_code6
+ deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ slip reset slicer_enable data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd vss
Xtermination pad vdd vss rx_termination

* pad route to the two slicers, 40 um
Rroute pad slicer_in {2*res_scale}
Croute slicer_in vss {6f*wire_scale}

* fixed delay that centres the eye in the deskew range at ff, and regenerates the spine's clock
Xdelay clock_in delayed vdd vss clock_delay
Xdeskew delayed deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ deskewed vdd vss deskew_line

* duty loop around the slicer clock pins
Xduty deskewed ck ckb corrected vdd vss duty_corrector
Xsplitter corrected ck ckb vdd vss phase_splitter
Xdac_even even_code0 even_code1 even_code2 even_code3 even_code4 even_code5 even_code6 reference_even
+ vdd vss reference_dac
Xdac_odd odd_code0 odd_code1 odd_code2 odd_code3 odd_code4 odd_code5 odd_code6 reference_odd
+ vdd vss reference_dac
Xslicer_even slicer_in reference_even ck slicer_enable even evenb vdd vss strongarm_slicer
Xslicer_odd slicer_in reference_odd ckb slicer_enable odd oddb vdd vss strongarm_slicer
Xdeserialiser even odd ck slip reset data0 data1 data2 data3 data4 data5 data6 data7 clock_2g
+ vdd vss rx_deserialiser
.ends rx_data_lane
