clock divider testbench
.param period=125p

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive 8 GHz clock through an inverter
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Ndrivep clock clock_source vdd vdd pmos_lvt l=21n nfin=4
Ndriven clock clock_source 0 0 nmos_lvt l=21n nfin=4

* release reset at 400 ps, slip for one input period at 2.52 ns and for a word clock at 4.52 ns
vreset reset_source 0 pwl(0 {vdd} 400p {vdd} 415p 0)
rreset reset_source reset {500*res_scale}
vslip slip_source 0 pwl(0 0 2520p 0 2535p {vdd} 2645p {vdd} 2660p 0 4520p 0 4535p {vdd} 5520p {vdd} 5535p 0)
rslip slip_source slip {500*res_scale}

* divider under test, loaded by the next divider and 10 fF of latch clocks
xdut clock reset slip out outb vdd_dut 0 clock_divider
xnext out reset 0 out2 out2b vdd 0 clock_divider
cout out 0 {10f*cap_scale}
coutb outb 0 {10f*cap_scale}

* start from zero charge, because the operating point fails at some corners
.option rshunt=1e12
.tran 0.5p 7n uic

* reset holds out low
.meas tran reset_out_max_v max v(out) from=100p to=400p

* divide ratio at 8 GHz
.meas tran out_span trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=7
.meas tran input_span trig v(clock) val={vdd/2} rise=6 targ v(clock) val={vdd/2} rise=14
.meas tran out_period_ps param='out_span/4*1e12'
.meas tran divider_max_ok param='abs(out_span - input_span) < 1p ? 1 : 0'

* clock-to-out delay after the input edge that caused it
.meas tran clock_edge when v(clock)={vdd/2} rise=6
.meas tran out_rise when v(out)={vdd/2} rise=3
.meas tran out_fall when v(out)={vdd/2} fall=3
.meas tran outb_fall when v(outb)={vdd/2} fall=3
.meas tran clock_to_out_rise_ps param='(out_rise - clock_edge - period*floor((out_rise - clock_edge)/period))*1e12'
.meas tran clock_to_out_fall_ps param='(out_fall - clock_edge - period*floor((out_fall - clock_edge)/period))*1e12'
.meas tran out_outb_skew_ps param='(out_rise - outb_fall)*1e12'

* slip shifts the output by one input period each time
.meas tran edge_before trig at=0 targ v(out) val={vdd/2} rise=8
.meas tran edge_after_short trig at=0 targ v(out) val={vdd/2} rise=15
.meas tran edge_after_long trig at=0 targ v(out) val={vdd/2} rise=23
.meas tran slip_short_shift_ps param='(edge_after_short - edge_before - 7*2*period)*1e12'
.meas tran slip_long_shift_ps param='(edge_after_long - edge_after_short - 8*2*period)*1e12'

* power at 8 GHz
.meas tran divider_power_mw avg par('-i(vdut)*vdd*1000') from=1n to=2.5n

.end
