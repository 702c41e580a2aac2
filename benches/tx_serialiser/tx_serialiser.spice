tx_serialiser PRBS7 transient
.param divider_delay=30p launch_delay=250p
.param t0=200p
.param clock_4g_time={t0+divider_delay} clock_2g_time={t0+2*divider_delay}
.param launch_time={clock_2g_time+launch_delay-7.5p}

* supplies, the serialiser on its own
Vserialiser vdd_serialiser 0 {vdd}
Vclocks vdd_clocks 0 {vdd}
Vselector vdd_selector 0 {vdd}

* clock inverter as the clock buffer and divider outputs drive
.subckt bench_clock_driver in out vdd vss size=4
Np out in vdd vdd pmos_lvt l=21n nfin={size}
Nn out in vss vss nmos_lvt l=21n nfin={size}
.ends bench_clock_driver

* clocks: ck rises at t0, clock_4g one divider delay later, clock_2g two
Vck ck_source 0 pulse({vdd} 0 {t0-5p} 10p 10p 52.5p 125p)
Vckb ckb_source 0 pulse(0 {vdd} {t0-5p} 10p 10p 52.5p 125p)
V4g clock_4g_source 0 pulse({vdd} 0 {clock_4g_time-5p} 10p 10p 115p 250p)
V4gb clock_4gb_source 0 pulse(0 {vdd} {clock_4g_time-5p} 10p 10p 115p 250p)
V2g clock_2g_source 0 pulse({vdd} 0 {clock_2g_time-5p} 10p 10p 240p 500p)
V2gb clock_2gb_source 0 pulse(0 {vdd} {clock_2g_time-5p} 10p 10p 240p 500p)
Rck ck_source ck_in {100*res_scale}
Rckb ckb_source ckb_in {100*res_scale}
R4g clock_4g_source clock_4g_in {100*res_scale}
R4gb clock_4gb_source clock_4gb_in {100*res_scale}
R2g clock_2g_source clock_2g_in {100*res_scale}
R2gb clock_2gb_source clock_2gb_in {100*res_scale}
Xck ck_in ck_driven vdd_clocks 0 bench_clock_driver size=24
Xckb ckb_in ckb_driven vdd_clocks 0 bench_clock_driver size=24
X4g clock_4g_in clock_4g_driven vdd_clocks 0 bench_clock_driver
X4gb clock_4gb_in clock_4gb_driven vdd_clocks 0 bench_clock_driver
X2g clock_2g_in clock_2g_driven vdd_clocks 0 bench_clock_driver
X2gb clock_2gb_in clock_2gb_driven vdd_clocks 0 bench_clock_driver

* probes for the charge that each clock pin takes
Vprobe_ck ck_driven ck 0
Vprobe_ckb ckb_driven ckb 0
Vprobe_4g clock_4g_driven clock_4g 0
Vprobe_4gb clock_4gb_driven clock_4gb 0
Vprobe_2g clock_2g_driven clock_2g 0
Vprobe_2gb clock_2gb_driven clock_2gb 0

* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit 8n+i on data i, 15 ps edges behind 500 ohm
Vdata0 data0_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 2000p {vdd*0} 2015p {vdd*1} 2500p
+ {vdd*1} 2515p {vdd*0} 3000p {vdd*0} 3015p {vdd*1} 4000p {vdd*1} 4015p {vdd*0} 5000p {vdd*0} 5015p
+ {vdd*1} 6500p {vdd*1} 6515p {vdd*0} 7000p {vdd*0} 7015p {vdd*1} 7500p {vdd*1} 7515p {vdd*0} 8000p
+ {vdd*0} 8015p {vdd*1} 8500p {vdd*1} 8515p {vdd*0} 9500p {vdd*0} 9515p {vdd*1} 12000p {vdd*1} 12015p
+ {vdd*0} 12500p {vdd*0} 12515p {vdd*1} 13000p {vdd*1} 13015p {vdd*0} 15000p {vdd*0} 15015p {vdd*1}
+ 16500p {vdd*1} 16515p {vdd*0} 18000p {vdd*0} 18015p {vdd*1} 18500p {vdd*1} 18515p {vdd*0} 19500p
+ {vdd*0} 19515p {vdd*1}) td={launch_time}
Rdata0 data0_source data0 {500*res_scale}
Vdata1 data1_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 1500p {vdd*0} 1515p {vdd*1} 4000p
+ {vdd*1} 4015p {vdd*0} 4500p {vdd*0} 4515p {vdd*1} 5000p {vdd*1} 5015p {vdd*0} 7000p {vdd*0} 7015p
+ {vdd*1} 8500p {vdd*1} 8515p {vdd*0} 10000p {vdd*0} 10015p {vdd*1} 10500p {vdd*1} 10515p {vdd*0}
+ 11500p {vdd*0} 11515p {vdd*1} 12000p {vdd*1} 12015p {vdd*0} 13000p {vdd*0} 13015p {vdd*1} 14000p
+ {vdd*1} 14015p {vdd*0} 14500p {vdd*0} 14515p {vdd*1} 15500p {vdd*1} 15515p {vdd*0} 16000p {vdd*0}
+ 16015p {vdd*1} 16500p {vdd*1} 16515p {vdd*0} 17000p {vdd*0} 17015p {vdd*1} 18000p {vdd*1} 18015p
+ {vdd*0} 18500p {vdd*0} 18515p {vdd*1}) td={launch_time}
Rdata1 data1_source data1 {500*res_scale}
Vdata2 data2_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 2000p {vdd*0} 2015p {vdd*1} 2500p
+ {vdd*1} 2515p {vdd*0} 3500p {vdd*0} 3515p {vdd*1} 4000p {vdd*1} 4015p {vdd*0} 5000p {vdd*0} 5015p
+ {vdd*1} 6000p {vdd*1} 6015p {vdd*0} 6500p {vdd*0} 6515p {vdd*1} 7500p {vdd*1} 7515p {vdd*0} 8000p
+ {vdd*0} 8015p {vdd*1} 8500p {vdd*1} 8515p {vdd*0} 9000p {vdd*0} 9015p {vdd*1} 10000p {vdd*1} 10015p
+ {vdd*0} 10500p {vdd*0} 10515p {vdd*1} 12500p {vdd*1} 12515p {vdd*0} 13000p {vdd*0} 13015p {vdd*1}
+ 14000p {vdd*1} 14015p {vdd*0} 15500p {vdd*0} 15515p {vdd*1} 16500p {vdd*1} 16515p {vdd*0} 17000p
+ {vdd*0} 17015p {vdd*1} 17500p {vdd*1} 17515p {vdd*0} 18500p {vdd*0} 18515p {vdd*1} 19000p {vdd*1}
+ 19015p {vdd*0} 19500p {vdd*0} 19515p {vdd*1}) td={launch_time}
Rdata2 data2_source data2 {500*res_scale}
Vdata3 data3_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 1000p {vdd*0} 1015p {vdd*1} 2000p
+ {vdd*1} 2015p {vdd*0} 2500p {vdd*0} 2515p {vdd*1} 4500p {vdd*1} 4515p {vdd*0} 5000p {vdd*0} 5015p
+ {vdd*1} 6000p {vdd*1} 6015p {vdd*0} 7500p {vdd*0} 7515p {vdd*1} 8500p {vdd*1} 8515p {vdd*0} 9000p
+ {vdd*0} 9015p {vdd*1} 9500p {vdd*1} 9515p {vdd*0} 10500p {vdd*0} 10515p {vdd*1} 11000p {vdd*1}
+ 11015p {vdd*0} 11500p {vdd*0} 11515p {vdd*1} 13000p {vdd*1} 13015p {vdd*0} 13500p {vdd*0} 13515p
+ {vdd*1} 15000p {vdd*1} 15015p {vdd*0} 16000p {vdd*0} 16015p {vdd*1} 17000p {vdd*1} 17015p {vdd*0}
+ 18000p {vdd*0} 18015p {vdd*1} 18500p {vdd*1} 18515p {vdd*0} 19000p {vdd*0} 19015p {vdd*1} 19500p
+ {vdd*1} 19515p {vdd*0}) td={launch_time}
Rdata3 data3_source data3 {500*res_scale}
Vdata4 data4_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 1000p {vdd*0} 1015p {vdd*1} 1500p
+ {vdd*1} 1515p {vdd*0} 2500p {vdd*0} 2515p {vdd*1} 3000p {vdd*1} 3015p {vdd*0} 3500p {vdd*0} 3515p
+ {vdd*1} 5000p {vdd*1} 5015p {vdd*0} 5500p {vdd*0} 5515p {vdd*1} 7000p {vdd*1} 7015p {vdd*0} 8000p
+ {vdd*0} 8015p {vdd*1} 9000p {vdd*1} 9015p {vdd*0} 10000p {vdd*0} 10015p {vdd*1} 10500p {vdd*1}
+ 10515p {vdd*0} 11000p {vdd*0} 11015p {vdd*1} 11500p {vdd*1} 11515p {vdd*0} 12000p {vdd*0} 12015p
+ {vdd*1} 12500p {vdd*1} 12515p {vdd*0} 13000p {vdd*0} 13015p {vdd*1} 16500p {vdd*1} 16515p {vdd*0}
+ 19500p {vdd*0} 19515p {vdd*1}) td={launch_time}
Rdata4 data4_source data4 {500*res_scale}
Vdata5 data5_source 0 pwl(0 {vdd*1} 1000p {vdd*1} 1015p {vdd*0} 2000p {vdd*0} 2015p {vdd*1} 2500p
+ {vdd*1} 2515p {vdd*0} 3000p {vdd*0} 3015p {vdd*1} 3500p {vdd*1} 3515p {vdd*0} 4000p {vdd*0} 4015p
+ {vdd*1} 4500p {vdd*1} 4515p {vdd*0} 5000p {vdd*0} 5015p {vdd*1} 8500p {vdd*1} 8515p {vdd*0} 11500p
+ {vdd*0} 11515p {vdd*1} 12000p {vdd*1} 12015p {vdd*0} 14500p {vdd*0} 14515p {vdd*1} 15500p {vdd*1}
+ 15515p {vdd*0} 17500p {vdd*0} 17515p {vdd*1} 18000p {vdd*1} 18015p {vdd*0} 18500p {vdd*0} 18515p
+ {vdd*1} 19000p {vdd*1} 19015p {vdd*0}) td={launch_time}
Rdata5 data5_source data5 {500*res_scale}
Vdata6 data6_source 0 pwl(0 {vdd*1} 500p {vdd*1} 515p {vdd*0} 3500p {vdd*0} 3515p {vdd*1} 4000p
+ {vdd*1} 4015p {vdd*0} 6500p {vdd*0} 6515p {vdd*1} 7500p {vdd*1} 7515p {vdd*0} 9500p {vdd*0} 9515p
+ {vdd*1} 10000p {vdd*1} 10015p {vdd*0} 10500p {vdd*0} 10515p {vdd*1} 11000p {vdd*1} 11015p {vdd*0}
+ 12500p {vdd*0} 12515p {vdd*1} 14500p {vdd*1} 14515p {vdd*0} 15500p {vdd*0} 15515p {vdd*1} 16000p
+ {vdd*1} 16015p {vdd*0} 17500p {vdd*0} 17515p {vdd*1} 18000p {vdd*1} 18015p {vdd*0} 18500p {vdd*0}
+ 18515p {vdd*1} 19500p {vdd*1} 19515p {vdd*0}) td={launch_time}
Rdata6 data6_source data6 {500*res_scale}
Vdata7 data7_source 0 pwl(0 {vdd*0} 1500p {vdd*0} 1515p {vdd*1} 2000p {vdd*1} 2015p {vdd*0} 2500p
+ {vdd*0} 2515p {vdd*1} 3000p {vdd*1} 3015p {vdd*0} 4500p {vdd*0} 4515p {vdd*1} 6500p {vdd*1} 6515p
+ {vdd*0} 7500p {vdd*0} 7515p {vdd*1} 8000p {vdd*1} 8015p {vdd*0} 9500p {vdd*0} 9515p {vdd*1} 10000p
+ {vdd*1} 10015p {vdd*0} 10500p {vdd*0} 10515p {vdd*1} 11500p {vdd*1} 11515p {vdd*0} 12500p {vdd*0}
+ 12515p {vdd*1} 14000p {vdd*1} 14015p {vdd*0} 14500p {vdd*0} 14515p {vdd*1} 15000p {vdd*1} 15015p
+ {vdd*0} 15500p {vdd*0} 15515p {vdd*1} 16000p {vdd*1} 16015p {vdd*0} 17000p {vdd*0} 17015p {vdd*1}
+ 19500p {vdd*1} 19515p {vdd*0}) td={launch_time}
Rdata7 data7_source data7 {500*res_scale}

* marker for the check: the launch of word 0
Vlaunch launch_marker 0 pwl(0 0 {launch_time} 0 {launch_time+1p} 1)
Rlaunch launch_marker 0 1k

Xserialiser data0 data1 data2 data3 data4 data5 data6 data7 clock_2g clock_2gb clock_4g clock_4gb
+ ck ckb d0 d0b d1 d1b vdd_serialiser 0 tx_serialiser

* load: the selector, its outputs into pre-driver inputs of nfin=4
Xselector d0 d0b d1 d1b ck ckb out outb vdd_selector 0 tx_selector
Nout_p out_load out vdd_selector vdd_selector pmos_lvt l=21n nfin=4
Nout_n out_load out 0 0 nmos_lvt l=21n nfin=4
Noutb_p outb_load outb vdd_selector vdd_selector pmos_lvt l=21n nfin=4
Noutb_n outb_load outb 0 0 nmos_lvt l=21n nfin=4

.include $ROOT/spice/tx_serialiser.spice

* start from zero because the operating point of the closed latches fails to converge at ff
.tran 1p 21n 0 1p uic
.meas tran current_serialiser avg i(Vserialiser) from=4.5n to=20.5n
.meas tran launch_time_word0 when v(launch_marker)=0.5 rise=1
.meas tran measured_vdd avg v(vdd_serialiser) from=1n to=2n

.control
set wr_singlescale
set wr_vecnames
run
let pin_ck = abs(i(Vprobe_ck))
let pin_ckb = abs(i(Vprobe_ckb))
let pin_clock_4g = abs(i(Vprobe_4g))
let pin_clock_4gb = abs(i(Vprobe_4gb))
let pin_clock_2g = abs(i(Vprobe_2g))
let pin_clock_2gb = abs(i(Vprobe_2gb))
meas tran charge_ck integ pin_ck from=4.5n to=20.5n
meas tran charge_ckb integ pin_ckb from=4.5n to=20.5n
meas tran charge_clock_4g integ pin_clock_4g from=4.5n to=20.5n
meas tran charge_clock_4gb integ pin_clock_4gb from=4.5n to=20.5n
meas tran charge_clock_2g integ pin_clock_2g from=4.5n to=20.5n
meas tran charge_clock_2gb integ pin_clock_2gb from=4.5n to=20.5n
linearize v(ck) v(ckb) v(d0) v(d0b) v(d1) v(d1b) v(clock_2g) v(clock_4g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
wrdata tx_serialiser_waves.txt v(ck) v(ckb) v(d0) v(d0b) v(d1) v(d1b) v(clock_2g) v(clock_4g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
echo serialiser_run_complete
quit
.endc
.end
