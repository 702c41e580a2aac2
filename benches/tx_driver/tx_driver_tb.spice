tx pre-driver and driver bench

* split supplies for power
vdd vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
vdrv vdd_drv 0 {vdd}

* Selector-like inputs: vdd high, vdd-0.43 V low, 15 ps edges, behind the selector's 300 ohm load.
* Pattern A: 16 zeros, 24 ones, 16 zeros, then 1010 from 3.5 ns. Pattern B is its complement.
.param swing=0.43
vtop top 0 {vdd}
vpat_a top sel_a pwl(0 {swing} 0.9925n {swing} 1.0075n 0 2.4925n 0 2.5075n {swing}
+ 3.4925n {swing} 3.5075n 0 3.555n 0 3.570n {swing} 3.6175n {swing} r=3.4925n)
vpat_b top sel_b pwl(0 0 0.9925n 0 1.0075n {swing} 2.4925n {swing} 2.5075n 0
+ 3.4925n 0 3.5075n {swing} 3.555n {swing} 3.570n 0 3.6175n 0 r=3.4925n)
rsel_a sel_a sense_a {300*res_scale}
rsel_b sel_b sense_b {300*res_scale}
vsense_a sense_a in_a 0
vsense_b sense_b inb_a 0

* own copies for lane B, so each input sees one pre-driver
vcopy_a top copy_a pwl(0 {swing} 0.9925n {swing} 1.0075n 0 2.4925n 0 2.5075n {swing}
+ 3.4925n {swing} 3.5075n 0 3.555n 0 3.570n {swing} 3.6175n {swing} r=3.4925n)
vcopy_b top copy_b pwl(0 0 0.9925n 0 1.0075n {swing} 2.4925n {swing} 2.5075n 0
+ 3.4925n 0 3.5075n {swing} 3.555n {swing} 3.570n 0 3.6175n 0 r=3.4925n)
rcopy_a copy_a inb_b {300*res_scale}
rcopy_b copy_b in_b {300*res_scale}

* lane A sends pattern A
xpre_a in_a inb_a up_a down_a vdd_pre 0 tx_predriver
xdrv_a up_a down_a drv_a vdd_drv 0 tx_driver
vout_a drv_a out_a 0
xload_a out_a pad_a far_a pad_load

* lane B sends pattern B, for the 0101 crossings
xpre_b in_b inb_b up_b down_b vdd 0 tx_predriver
xdrv_b up_b down_b drv_b vdd 0 tx_driver
vout_b drv_b out_b 0
xload_b out_b pad_b far_b pad_load

* add DC probes for the source impedance
iprobe_a 0 pad_a dc 0
iprobe_b pad_b 0 dc 0

* Load each driver with the pad route, the package channel and the rx termination.
.include $ROOT/spice/package_channel.spice
.subckt pad_load out pad far
rroute out pad {1*res_scale}
croute out 0 {12f*wire_scale}
xchannel pad far aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx 0 package_channel
raggressor1_tx aggressor1_tx 0 {50*res_scale}
raggressor1_rx aggressor1_rx 0 {50*res_scale}
raggressor2_tx aggressor2_tx 0 {50*res_scale}
raggressor2_rx aggressor2_rx 0 {50*res_scale}
rterm far 0 {50*res_scale}
.ends

.control
* source impedance from two load currents, A low, B high, driver current sensed
op
let vlow0 = v(pad_a)
let vhigh0 = v(pad_b)
let ilow0 = i(vout_a)
let ihigh0 = i(vout_b)
set vlow0 = $&vlow0
set vhigh0 = $&vhigh0
set ilow0 = $&ilow0
set ihigh0 = $&ihigh0
alter iprobe_a dc = 1e-3
alter iprobe_b dc = 1e-3
op
let vhigh1 = v(pad_b)
let vlow1 = v(pad_a)
let source_ohm = ($vhigh0 - vhigh1) / (i(vout_b) - $ihigh0)
let source_low_ohm = ($vlow0 - vlow1) / (i(vout_a) - $ilow0)
print source_ohm source_low_ohm
alter iprobe_a dc = 0
alter iprobe_b dc = 0

tran 0.5p 5.6n 0 1p

* measure levels on long runs
meas tran high_far find v(far_a) at=2.45n
meas tran low_far find v(far_a) at=3.45n
meas tran high_pad find v(pad_a) at=2.45n
meas tran low_pad find v(pad_a) at=3.45n
meas tran in_high find v(in_a) at=2.45n
meas tran in_low find v(in_a) at=3.45n
let tx_high_mv = high_far * 1000
let tx_low_mv = low_far * 1000
let vmid = (high_pad + low_pad) / 2

* find clock-pattern crossings at the pad
meas tran ra1 when v(pad_a)=$&vmid td=4n rise=1
meas tran ra2 when v(pad_a)=$&vmid td=4n rise=2
meas tran ra3 when v(pad_a)=$&vmid td=4n rise=3
meas tran ra4 when v(pad_a)=$&vmid td=4n rise=4
meas tran ra5 when v(pad_a)=$&vmid td=4n rise=5
meas tran fa1 when v(pad_a)=$&vmid td=4n fall=1
meas tran fa2 when v(pad_a)=$&vmid td=4n fall=2
meas tran fa3 when v(pad_a)=$&vmid td=4n fall=3
meas tran fa4 when v(pad_a)=$&vmid td=4n fall=4
meas tran rb1 when v(pad_b)=$&vmid td=4n rise=1
meas tran rb2 when v(pad_b)=$&vmid td=4n rise=2
meas tran rb3 when v(pad_b)=$&vmid td=4n rise=3
meas tran rb4 when v(pad_b)=$&vmid td=4n rise=4
meas tran fb1 when v(pad_b)=$&vmid td=4n fall=1
meas tran fb2 when v(pad_b)=$&vmid td=4n fall=2
meas tran fb3 when v(pad_b)=$&vmid td=4n fall=3
meas tran fb4 when v(pad_b)=$&vmid td=4n fall=4

* even bits are the ones of the clock pattern
let high_sum = (fa1 - ra1) + (fa2 - ra2) + (fa3 - ra3) + (fa4 - ra4)
let low_sum = (ra2 - fa1) + (ra3 - fa2) + (ra4 - fa3) + (ra5 - fa4)
let pad_pwd_ps = (high_sum - low_sum) / 4 * 1e12

* rising minus falling crossing at the same instants, 1010 against 0101
let rise_first = (ra1 - fb1) + (ra2 - fb2) + (ra3 - fb3) + (ra4 - fb4)
let fall_first = (rb1 - fa1) + (rb2 - fa2) + (rb3 - fa3) + (rb4 - fa4)
let edge_match_ps = (rise_first + fall_first) / 8 * 1e12

* measure delay from input to pad
let in_mid = (in_high + in_low) / 2
meas tran in_rise when v(in_a)=$&in_mid td=3.98n rise=1
meas tran in_fall when v(in_a)=$&in_mid td=3.98n fall=1
let delay_rise_ps = (ra1 - in_rise) * 1e12
let delay_fall_ps = (fa1 - in_fall) * 1e12

* measure driver gate edges, 20 to 80 %
meas tran vsup find v(vdd) at=1n
let v20 = vsup * 0.2
let v80 = vsup * 0.8
meas tran up_r20 when v(up_a)=$&v20 td=3.95n rise=1
meas tran up_r80 when v(up_a)=$&v80 td=$&up_r20 rise=1
meas tran up_f80 when v(up_a)=$&v80 td=$&up_r80 fall=1
meas tran up_f20 when v(up_a)=$&v20 td=$&up_f80 fall=1
meas tran dn_f80 when v(down_a)=$&v80 td=3.95n fall=1
meas tran dn_f20 when v(down_a)=$&v20 td=$&dn_f80 fall=1
meas tran dn_r20 when v(down_a)=$&v20 td=$&dn_f20 rise=1
meas tran dn_r80 when v(down_a)=$&v80 td=$&dn_r20 rise=1
let up_rise_ps = (up_r80 - up_r20) * 1e12
let up_fall_ps = (up_f20 - up_f80) * 1e12
let down_rise_ps = (dn_r80 - dn_r20) * 1e12
let down_fall_ps = (dn_f20 - dn_f80) * 1e12

* average power over 16 bits of clock pattern
meas tran idrv avg i(vdrv) from=4n to=5n
meas tran ipre avg i(vpre) from=4n to=5n
let driver_power_mw = -idrv * vsup * 1000
let predriver_power_mw = -ipre * vsup * 1000

* take input capacitance from the charge of one edge
meas tran q_rise integ i(vsense_a) from=3.98n to=4.06n
meas tran q_fall integ i(vsense_a) from=4.04n to=4.12n
meas tran qb_rise integ i(vsense_b) from=4.04n to=4.12n
let in_cap_ff = (q_rise - q_fall) / 2 / (in_high - in_low) * 1e15
let inb_cap_ff = qb_rise / (in_high - in_low) * 1e15
let in_high_mv = in_high * 1000
let in_low_mv = in_low * 1000

print tx_high_mv tx_low_mv pad_pwd_ps edge_match_ps
print delay_rise_ps delay_fall_ps up_rise_ps up_fall_ps down_rise_ps down_fall_ps
print driver_power_mw predriver_power_mw in_cap_ff inb_cap_ff in_high_mv in_low_mv
echo bench done
.endc
.end
