clock gate testbench
.param period=125p

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive the 8 GHz clock through an inverter; it rises near 110 ps plus whole periods
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Ndrivep clock clock_source vdd vdd pmos_lvt l=21n nfin=4
Ndriven clock clock_source 0 0 nmos_lvt l=21n nfin=4

* toggle enable every nanosecond, from 40 ps before to 62 ps after a clock rising edge
venable enable_source 0 pwl(0 0 1062.5p {0*vdd} 1077.5p {1*vdd} 2077.5p {1*vdd} 2092.5p {0*vdd} 3090.5p {0*vdd} 3105.5p {1*vdd} 4096.5p {1*vdd} 4111.5p {0*vdd} 5099.5p {0*vdd} 5114.5p {1*vdd} 6102.5p {1*vdd} 6117.5p {0*vdd} 7105.5p {0*vdd} 7120.5p {1*vdd} 8108.5p {1*vdd} 8123.5p {0*vdd} 9114.5p {0*vdd} 9129.5p {1*vdd} 10127.5p {1*vdd} 10142.5p {0*vdd} 11142.5p {0*vdd} 11157.5p {1*vdd} 12164.5p {1*vdd} 12179.5p {0*vdd})
renable enable_source enable {500*res_scale}

* gate under test, loaded by an estimated 5 fF of lane clock input
xdut clock enable out vdd_dut 0 clock_gate
cout out 0 {5f*cap_scale}

* start from zero charge, because the operating point fails at some corners
.option rshunt=1e12
.tran 0.5p 13.31n uic

* power while enabled and while disabled
.meas tran gate_power_on_mw avg par('-i(vdut)*vdd*1000') from=1170p to=1985p
.meas tran gate_power_off_mw avg par('-i(vdut)*vdd*1000') from=2185p to=2998p

.control
run
wrdata waves.txt v(clock) v(out) v(enable)
quit
.endc

.end
