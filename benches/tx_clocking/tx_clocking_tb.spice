tx clocking testbench
.param period=125p
.param lane_load=62.5f

.include $ROOT/spice/tx_clocking.spice
.include $ROOT/spice/tx_divided_clock_spine.spice

* spine arm of 8 lanes, 100 fF and 30 ohm of wide upper metal, one lane load at each tap
.subckt spine_arm root far vss
r1 root t1 {3.75*res_scale}
c1 t1 vss {12.5f*wire_scale + lane_load*cap_scale}
r2 t1 t2 {3.75*res_scale}
c2 t2 vss {12.5f*wire_scale + lane_load*cap_scale}
r3 t2 t3 {3.75*res_scale}
c3 t3 vss {12.5f*wire_scale + lane_load*cap_scale}
r4 t3 t4 {3.75*res_scale}
c4 t4 vss {12.5f*wire_scale + lane_load*cap_scale}
r5 t4 t5 {3.75*res_scale}
c5 t5 vss {12.5f*wire_scale + lane_load*cap_scale}
r6 t5 t6 {3.75*res_scale}
c6 t6 vss {12.5f*wire_scale + lane_load*cap_scale}
r7 t6 t7 {3.75*res_scale}
c7 t7 vss {12.5f*wire_scale + lane_load*cap_scale}
r8 t7 far {3.75*res_scale}
c8 far vss {12.5f*wire_scale + lane_load*cap_scale}
.ends

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive the 8 GHz clock through an inverter; vsense measures the input charge
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Ndrivep clock_drive clock_source vdd vdd pmos_lvt l=21n nfin=11
Ndriven clock_drive clock_source 0 0 nmos_lvt l=21n nfin=8
vsense clock_drive clock_in 0

* release reset at 400 ps
vreset reset_source 0 pwl(0 {vdd} 400p {vdd} 415p 0)
rreset reset_source reset {500*res_scale}

* clocking under test
xdut clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd_dut 0 tx_clocking

* load ck and ckb with 17 lanes and a centre-fed spine, lane 0 at the root
cck ck 0 {lane_load*cap_scale}
xck_left ck ck_far 0 spine_arm
xck_right ck ck_right 0 spine_arm
cckb ckb 0 {lane_load*cap_scale}
xckb_left ckb ckb_far 0 spine_arm
xckb_right ckb ckb_right 0 spine_arm

* load the divided clocks with their spines to sixteen data lanes, the far lane's pins, and the RTL clock tree
xdivided_spine clock_4g clock_4gb clock_2g clock_2gb lane_4g lane_4gb lane_2g lane_2gb 0 tx_divided_clock_spine
c4g lane_4g 0 {1.5f*cap_scale}
c4gb lane_4gb 0 {1.5f*cap_scale}
c2g lane_2g 0 {3.2f*cap_scale}
c2gb lane_2gb 0 {3.2f*cap_scale}
c1g clock_1g 0 {5f*cap_scale}

* start from zero charge, because the operating point fails at some corners
.option rshunt=1e12
.tran 0.5p 4n uic

* duty and skew at the spine root
.meas tran ck_rise when v(ck)={vdd/2} rise=1 td=3n
.meas tran ck_fall when v(ck)={vdd/2} fall=1 td=3n
.meas tran ck_rise_next when v(ck)={vdd/2} rise=2 td=3n
.meas tran ckb_fall when v(ckb)={vdd/2} fall=1 td=3n
.meas tran ckb_rise when v(ckb)={vdd/2} rise=1 td=3n
.meas tran duty_root param='(ck_fall - ck_rise) - (ck_rise_next - ck_fall)'
.meas tran skew_rise param='ck_rise - ckb_fall - period*floor((ck_rise - ckb_fall)/period + 0.5)'
.meas tran skew_fall param='ck_fall - ckb_rise - period*floor((ck_fall - ckb_rise)/period + 0.5)'

* duty of the incoming clock for reference
.meas tran in_rise when v(clock_in)={vdd/2} rise=1 td=3n
.meas tran in_fall when v(clock_in)={vdd/2} fall=2 td=3n
.meas tran in_rise_next when v(clock_in)={vdd/2} rise=2 td=3n
.meas tran clock_in_duty_error_ps param='1e12*((in_fall - in_rise) - (in_rise_next - in_fall))'

* duty and skew at the far lane
.meas tran far_rise when v(ck_far)={vdd/2} rise=1 td=3n
.meas tran far_fall when v(ck_far)={vdd/2} fall=1 td=3n
.meas tran far_rise_next when v(ck_far)={vdd/2} rise=2 td=3n
.meas tran farb_fall when v(ckb_far)={vdd/2} fall=1 td=3n
.meas tran farb_rise when v(ckb_far)={vdd/2} rise=1 td=3n
.meas tran duty_far param='(far_fall - far_rise) - (far_rise_next - far_fall)'
.meas tran skew_far_rise param='far_rise - farb_fall - period*floor((far_rise - farb_fall)/period + 0.5)'
.meas tran skew_far_fall param='far_fall - farb_rise - period*floor((far_fall - farb_rise)/period + 0.5)'

.meas tran clock_duty_error_ps param='1e12*(abs(duty_root) > abs(duty_far) ? duty_root : duty_far)'
.meas tran clock_duty_far_ps param='1e12*duty_far'
.meas tran ck_skew_ps param='1e12*max(max(abs(skew_rise), abs(skew_fall)), max(abs(skew_far_rise), abs(skew_far_fall)))'
.meas tran spine_delay_ps param='1e12*(far_rise - ck_rise)'

* edges at the far lane
.meas tran far_rise_time_ps trig v(ck_far) val={0.2*vdd} rise=1 td=3n targ v(ck_far) val={0.8*vdd} rise=1 td=3n
.meas tran root_rise_time_ps trig v(ck) val={0.2*vdd} rise=1 td=3n targ v(ck) val={0.8*vdd} rise=1 td=3n

* delay of each divided clock after the ck rising edge before it
.meas tran rise_4g when v(clock_4g)={vdd/2} rise=1 td=3n
.meas tran rise_2g when v(clock_2g)={vdd/2} rise=1 td=3n
.meas tran rise_1g when v(clock_1g)={vdd/2} rise=1 td=3n
.meas tran delay_4g param='rise_4g - ck_rise - period*floor((rise_4g - ck_rise)/period)'
.meas tran delay_2g param='delay_4g + rise_2g - rise_4g - 2*period*floor((rise_2g - rise_4g)/(2*period))'
.meas tran delay_1g param='delay_2g + rise_1g - rise_2g - 4*period*floor((rise_1g - rise_2g)/(4*period))'
.meas tran clock_4g_delay_ps param='1e12*delay_4g'
.meas tran clock_2g_delay_ps param='1e12*delay_2g'
.meas tran clock_1g_delay_ps param='1e12*delay_1g'

* divided clock swing at the far lane
.meas tran lane_4g_low min v(lane_4g) from=3n to=4n
.meas tran lane_4g_high max v(lane_4g) from=3n to=4n
.meas tran lane_2g_low min v(lane_2g) from=3n to=4n
.meas tran lane_2g_high max v(lane_2g) from=3n to=4n

* input capacitance of clock_in from the charge of one rising edge
.meas tran input_charge integ i(vsense) from=3050p to=3140p
.meas tran clock_in_cap_ff param='1e15*abs(input_charge)/vdd'

* power over whole word clocks
.meas tran tx_clock_power_mw avg par('-i(vdut)*vdd*1000') from=2n to=4n

.end
