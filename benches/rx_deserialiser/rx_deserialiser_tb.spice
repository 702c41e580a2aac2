rx deserialiser testbench
.param period=125p

.include $ROOT/spice/rx_deserialiser.spice
.include $ROOT/benches/rx_deserialiser/stimulus.spice

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive the 8 GHz lane clock through an inverter
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Ndrivep lane_clock clock_source vdd vdd pmos_lvt l=21n nfin=4
Ndriven lane_clock clock_source 0 0 nmos_lvt l=21n nfin=4

* slicer outputs behind 500 ohm
reven even_source even {500*res_scale}
rodd odd_source odd {500*res_scale}

* release reset at 300 ps and slip for one word clock at 7 ns
vreset reset_source 0 pwl(0 {vdd} 300p {vdd} 315p 0)
rreset reset_source reset {500*res_scale}
vslip slip_source 0 pwl(0 0 7000p 0 7015p {vdd} 8000p {vdd} 8015p 0)
rslip slip_source slip {500*res_scale}

* deserialiser under test, loaded by FIFO flip-flop inputs and the RTL clock buffer
xdut even odd lane_clock slip reset data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd_dut 0 rx_deserialiser
cdata0 data0 0 {1f*cap_scale}
cdata1 data1 0 {1f*cap_scale}
cdata2 data2 0 {1f*cap_scale}
cdata3 data3 0 {1f*cap_scale}
cdata4 data4 0 {1f*cap_scale}
cdata5 data5 0 {1f*cap_scale}
cdata6 data6 0 {1f*cap_scale}
cdata7 data7 0 {1f*cap_scale}
cclock clock_2g 0 {5f*cap_scale}

* start from zero charge, because the operating point fails at some corners
.option rshunt=1e12
.tran 0.5p 12n uic

.meas tran deserialiser_power_mw avg par('-i(vdut)*vdd*1000') from=2n to=6n
.meas tran deserialiser_current_ua avg par('-i(vdut)*1e6') from=2n to=6n

.control
run
wrdata waves.txt v(clock_2g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
quit
.endc

.end
