free clock divider testbench
.param period=125p

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive 8 GHz clock through an inverter
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Ndrivep clock clock_source vdd vdd pmos_lvt l=21n nfin=4
Ndriven clock clock_source 0 0 nmos_lvt l=21n nfin=4

* release reset at 400 ps
vreset reset_source 0 pwl(0 {vdd} 400p {vdd} 415p 0)
rreset reset_source reset {500*res_scale}

* divider under test
xdut clock reset out outb vdd_dut 0 clock_divider_free

* load each output with 12 deserialiser latches and out also with the next divider, which covers every use
xnext out reset out2 out2b vdd 0 clock_divider_free
xload1 0 out outb load1 vdd 0 cmos_latch
xload2 0 outb out load2 vdd 0 cmos_latch
xload3 0 out outb load3 vdd 0 cmos_latch
xload4 0 outb out load4 vdd 0 cmos_latch
xload5 0 out outb load5 vdd 0 cmos_latch
xload6 0 outb out load6 vdd 0 cmos_latch
xload7 vdd out outb load7 vdd 0 cmos_latch
xload8 vdd outb out load8 vdd 0 cmos_latch
xload9 vdd out outb load9 vdd 0 cmos_latch
xload10 vdd outb out load10 vdd 0 cmos_latch
xload11 vdd out outb load11 vdd 0 cmos_latch
xload12 vdd outb out load12 vdd 0 cmos_latch

* start from zero charge, because the operating point fails at some corners
.option rshunt=1e12
.tran 0.5p 2.5n uic

* reset holds out low
.meas tran reset_out_max_v max v(out) from=100p to=400p
.meas tran reset_outb_min_v min v(outb) from=100p to=400p

* first out edge after the release, counted in input clock rises from the release
.meas tran release_clock_rise when v(clock)={vdd/2} rise=1 td=415p
.meas tran first_out_rise when v(out)={vdd/2} rise=1 td=415p
.meas tran reset_release_edge param='floor((first_out_rise - release_clock_rise)/period) + 1'

* the next divider, whose clock stays low under reset, starts on the first rise of out
.meas tran next_reset_out_max_v max v(out2) from=100p to=400p
.meas tran next_first_out_rise when v(out2)={vdd/2} rise=1 td=415p
.meas tran next_release_edge param='floor((next_first_out_rise - first_out_rise)/(2*period)) + 1'

* divide ratio at 8 GHz
.meas tran out_span trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=7
.meas tran input_span trig v(clock) val={vdd/2} rise=6 targ v(clock) val={vdd/2} rise=14
.meas tran out_period_ps param='out_span/4*1e12'
.meas tran divider_max_ok param='abs(out_span - input_span) < 1p ? 1 : 0'

* clock-to-out delays and skews at the edges after the input clock rise near 1.6 ns
.meas tran clock_edge when v(clock)={vdd/2} rise=1 td=1.58n
.meas tran out_rise when v(out)={vdd/2} rise=1 td=1.58n
.meas tran out_fall when v(out)={vdd/2} fall=1 td=1.58n
.meas tran outb_rise when v(outb)={vdd/2} rise=1 td=1.58n
.meas tran outb_fall when v(outb)={vdd/2} fall=1 td=1.58n
.meas tran clock_to_out_rise_ps param='(out_rise - clock_edge - period*floor((out_rise - clock_edge)/period))*1e12'
.meas tran clock_to_out_fall_ps param='(out_fall - clock_edge - period*floor((out_fall - clock_edge)/period))*1e12'
.meas tran clock_to_outb_rise_ps param='(outb_rise - clock_edge - period*floor((outb_rise - clock_edge)/period))*1e12'
.meas tran clock_to_outb_fall_ps param='(outb_fall - clock_edge - period*floor((outb_fall - clock_edge)/period))*1e12'
.meas tran out_outb_skew_ps param='(out_rise - outb_fall)*1e12'
.meas tran out_fall_outb_rise_skew_ps param='(out_fall - outb_rise)*1e12'

* power at 8 GHz
.meas tran divider_power_mw avg par('-i(vdut)*vdd*1000') from=1n to=2.5n

.end
