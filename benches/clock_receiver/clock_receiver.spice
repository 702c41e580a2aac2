clock receiver duty, delay, settling and power
vsup vdd 0 {vdd}
vreceiver vdd_receiver 0 {vdd}

* send the forwarded clock from a 50 ohm TX through the package channel
vclock clock_source 0 pulse(0 0.5 0 15p 15p 47.5p 125p)
rsource clock_source tx {50*res_scale}
xchannel tx pad aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx 0 package_channel
raggressor1_tx aggressor1_tx 0 {50*res_scale}
raggressor1_rx aggressor1_rx 0 {50*res_scale}
raggressor2_tx aggressor2_tx 0 {50*res_scale}
raggressor2_rx aggressor2_rx 0 {50*res_scale}
rtermination pad 0 {50*res_scale}

.include $ROOT/spice/package_channel.spice

xdut pad clock_out vdd_receiver 0 clock_receiver

* load the spine: 800 um in four sections, 200 fF and 80 ohm, fifteen
* deskew inputs of 1.5 fF as taps and this lane's own deskew line at the far end
rspine1 clock_out spine1 {20*res_scale}
cspine1 spine1 0 {50f*wire_scale}
ctaps1 spine1 0 {4*1.5f}
rspine2 spine1 spine2 {20*res_scale}
cspine2 spine2 0 {50f*wire_scale}
ctaps2 spine2 0 {4*1.5f}
rspine3 spine2 spine3 {20*res_scale}
cspine3 spine3 0 {50f*wire_scale}
ctaps3 spine3 0 {4*1.5f}
rspine4 spine3 lane_clock {20*res_scale}
cspine4 lane_clock 0 {50f*wire_scale}
ctaps4 lane_clock 0 {3*1.5f}
xdeskew lane_clock 0 0 0 0 0 0 vdd deskew_out vdd 0 deskew_line
Nsplitterp splitter deskew_out vdd vdd pmos_lvt l=21n nfin=4
Nsplittern splitter deskew_out 0 0 nmos_lvt l=21n nfin=4

* load clock_out with the first common divider's clock input inverter (nfin 3/3). Its latches
* are left out, because their operating point failed at ff in this bench.
Ndividerp divider_clock clock_out vdd vdd pmos_lvt l=21n nfin=3
Ndividern divider_clock clock_out 0 0 nmos_lvt l=21n nfin=3

.option noinit
* A 10 Gohm shunt on every node lets the operating point converge at ss, -40 C and 0.665 V, where
* it failed with NaN node voltages; it draws at most 70 pA a node.
.options rshunt=1e10
.csparam supply={vdd}
.control
save v(pad) v(clock_out) v(lane_clock) i(vreceiver)
let half = supply/2

* measure every cycle's high time minus low time at the far tap
tran 0.5p 6n
let cycles = 44
let error = vector(44)
let start = vector(44)
let k = 0
while k < cycles
  let after = 100p + 125p*k
  meas tran rise1 when v(lane_clock)=$&half rise=1 td=$&after > /dev/null
  meas tran fall1 when v(lane_clock)=$&half fall=1 td=$&rise1 > /dev/null
  meas tran rise2 when v(lane_clock)=$&half rise=1 td=$&fall1 > /dev/null
  let error[k] = (fall1 - rise1) - (rise2 - fall1)
  let start[k] = rise1
  let k = k + 1
end
let final = error[cycles - 1]
let settle = start[0]
let k = 0
while k < cycles
  if abs(error[k] - final) > 0.5e-12
    let settle = start[k + 1]
  end
  let k = k + 1
end

* measure delay, swing and power once settled
meas tran pad_mean avg v(pad) from=5n to=6n > /dev/null
meas tran pad_high max v(pad) from=5n to=6n > /dev/null
meas tran pad_low min v(pad) from=5n to=6n > /dev/null
meas tran pad_rise when v(pad)=pad_mean rise=1 td=5n > /dev/null
meas tran out_rise when v(clock_out)=$&half rise=1 td=$&pad_rise > /dev/null
meas tran tap_rise when v(lane_clock)=$&half rise=1 td=$&pad_rise > /dev/null
meas tran out_fall when v(clock_out)=$&half fall=1 td=$&out_rise > /dev/null
meas tran out_rise2 when v(clock_out)=$&half rise=1 td=$&out_fall > /dev/null
meas tran current avg i(vreceiver) from=5n to=6n > /dev/null
let clock_duty_error_ps = 1e12*final
let clock_out_duty_error_ps = 1e12*((out_fall - out_rise) - (out_rise2 - out_fall))
let clock_receiver_settle_ns = 1e9*settle
let clock_receiver_delay_ps = 1e12*(out_rise - pad_rise)
let clock_spine_delay_ps = 1e12*(tap_rise - out_rise)
let clock_receiver_power_mw = -1e3*current*supply
let pad_swing_mv = 1e3*(pad_high - pad_low)
let pad_mean_mv = 1e3*pad_mean
echo "pad_swing_mv = $&pad_swing_mv"
echo "pad_mean_mv = $&pad_mean_mv"
echo "clock_duty_error_ps = $&clock_duty_error_ps"
echo "clock_out_duty_error_ps = $&clock_out_duty_error_ps"
echo "clock_receiver_settle_ns = $&clock_receiver_settle_ns"
echo "clock_receiver_delay_ps = $&clock_receiver_delay_ps"
echo "clock_spine_delay_ps = $&clock_spine_delay_ps"
echo "clock_receiver_power_mw = $&clock_receiver_power_mw"

* repeat with the TX swing cut to 60 % for the smallest pad swing
alter @vclock[pulse] = [ 0 0.3 0 15p 15p 47.5p 125p ]
tran 0.5p 3n
meas tran small_high max v(pad) from=2n to=3n > /dev/null
meas tran small_low min v(pad) from=2n to=3n > /dev/null
meas tran tap_high max v(lane_clock) from=2n to=3n > /dev/null
meas tran tap_low min v(lane_clock) from=2n to=3n > /dev/null
meas tran small_rise1 when v(lane_clock)=$&half rise=1 td=2n > /dev/null
meas tran small_fall1 when v(lane_clock)=$&half fall=1 td=$&small_rise1 > /dev/null
meas tran small_rise2 when v(lane_clock)=$&half rise=1 td=$&small_fall1 > /dev/null
let small_pad_swing_mv = 1e3*(small_high - small_low)
let small_swing_tap_swing_mv = 1e3*(tap_high - tap_low)
let small_swing_duty_error_ps = 1e12*((small_fall1 - small_rise1) - (small_rise2 - small_fall1))
echo "small_pad_swing_mv = $&small_pad_swing_mv"
echo "small_swing_tap_swing_mv = $&small_swing_tap_swing_mv"
echo "small_swing_duty_error_ps = $&small_swing_duty_error_ps"
echo "clock receiver bench done"
.endc
.end
