strongarm slicer testbench

* supplies: the slicer alone on vslicer so its power is read there
vsup vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* reference: the real dac at code 37 (about 130 mV), code pins from static sources
vc0 code0 0 {vdd}
vc1 code1 0 0
vc2 code2 0 {vdd}
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 {vdd}
vc6 code6 0 0
xdac code0 code1 code2 code3 code4 code5 code6 reference vdd 0 reference_dac

* input: the reference level plus the overdrive pattern, 15 ps edges, 25 ohm (line parallel termination), 150 fF pad
vbase base 0 0.13
vdata source base pwl(0.0p -20m 315.0p -20m 330.0p 20m 440.0p 20m 455.0p 2m 565.0p 2m 580.0p -2m 690.0p -2m 705.0p 2m 815.0p 2m 830.0p -2m 940.0p -2m 955.0p 2m 1065.0p 2m 1080.0p -2m 1190.0p -2m 1205.0p 20m 1315.0p 20m 1330.0p -20m 1440.0p -20m 1455.0p 20m 1565.0p 20m 1580.0p -20m 1690.0p -20m 1705.0p 20m 1815.0p 20m 1830.0p -2m 1940.0p -2m 1955.0p -20m 2065.0p -20m 2080.0p 2m 2190.0p 2m 2205.0p 2m 2315.0p 2m 2330.0p -2m 2440.0p -2m 2455.0p -2m 2565.0p -2m 2580.0p 20m 2815.0p 20m 2830.0p -20m 2940.0p -20m 2955.0p 20m 3065.0p 20m 3080.0p -20m 3190.0p -20m 3205.0p 20m 3315.0p 20m 3330.0p -20m 3440.0p -20m 3455.0p 20m 3565.0p 20m 3580.0p -20m 3690.0p -20m 3705.0p 20m 3815.0p 20m 3830.0p -20m 3940.0p -20m)
rsource source in {25*res_scale}
cpad in 0 {150f*cap_scale}
vprobe in in_pin 0 ac 0

* clock: 8 GHz pulse with 12 ps edges through a CMOS inverter, as from the phase splitter
vck clock_drive 0 pulse({vdd} 0 250.0p 12p 12p 50.5p 125p)
Nckp clock clock_drive vdd vdd pmos_lvt l=21n nfin=4
Nckn clock clock_drive 0 0 nmos_lvt l=21n nfin=4

* enable: a register output behind 1 kohm, low from 2.8 ns to 3.9 ns while the clock and the data keep running
venable enable_source 0 pwl(0 {vdd} 2790p {vdd} 2805p 0 3900p 0 3915p {vdd})
renable enable_source enable {1k*res_scale}

xslicer in_pin reference clock enable q qb vdd_slicer 0 strongarm_slicer

* load: the deserialiser's retime latch, open while the clock is low, and one open split flop input
* This is more than either slicer's q carries, the latch alone on even and two flop inputs on odd.
Nclockbp clockb clock vdd vdd pmos_lvt l=21n nfin=2
Nclockbn clockb clock 0 0 nmos_lvt l=21n nfin=2
xlate q clockb clock late vdd 0 cmos_latch
xsplit q 0 vdd split vdd 0 c2mos_flop
Clate late 0 {1f*cap_scale}
Csplit split 0 {1f*cap_scale}

.control
set noaskquit
let supply = @vsup[dc]
let half = supply / 2

* set the input base to the dac level
op
let vreference = v(reference)
alter vbase dc = $&vreference
let reference_mv = 1000 * vreference
print reference_mv

tran 0.5p 3950p
let count = 18
let overdrive = vector(count)
let changed = vector(count)
let overdrive[0] = 2
let changed[0] = 0
let overdrive[1] = -2
let changed[1] = 1
let overdrive[2] = 2
let changed[2] = 1
let overdrive[3] = -2
let changed[3] = 1
let overdrive[4] = 2
let changed[4] = 1
let overdrive[5] = -2
let changed[5] = 1
let overdrive[6] = 20
let changed[6] = 1
let overdrive[7] = -20
let changed[7] = 1
let overdrive[8] = 20
let changed[8] = 1
let overdrive[9] = -20
let changed[9] = 1
let overdrive[10] = 20
let changed[10] = 1
let overdrive[11] = -2
let changed[11] = 1
let overdrive[12] = -20
let changed[12] = 0
let overdrive[13] = 2
let changed[13] = 1
let overdrive[14] = 2
let changed[14] = 0
let overdrive[15] = -2
let changed[15] = 1
let overdrive[16] = -2
let changed[16] = 0
let overdrive[17] = 20
let changed[17] = 1

* check each decision and time clock to q
let errors = 0
let worst_small = 0
let worst_large = 0
let kick_in = 0
let kick_reference = 0
let k = 0
while k < count
  let rise = 2 + k + 1
  meas tran tclock when v(clock)=$&half rise=$&rise
  let tcheck = tclock + 115p
  meas tran vq find v(q) at=$&tcheck
  if (vq > half) ne (overdrive[k] > 0)
    let errors = errors + 1
  end
  let size = abs(overdrive[k])
  echo "decision $&k overdrive $&size q $&vq"

  * time q only where it must change, so no stale measure is reused
  if changed[k] > 0
    let tstop = tclock + 100p
    meas tran tq when v(q)=$&half cross=1 from=$&tclock to=$&tstop
    let delay = tq - tclock
    echo "decision $&k delay $&delay"
    if size < 5
      let worst_small = max(worst_small, delay)
    else
      let worst_large = max(worst_large, delay)
    end
  end
  let tbefore = tclock - 20p
  let tafter = tclock + 40p
  meas tran inbefore find v(in) at=$&tbefore
  meas tran inhigh max v(in) from=$&tbefore to=$&tafter
  meas tran inlow min v(in) from=$&tbefore to=$&tafter
  let kick_in = max(kick_in, max(inhigh - inbefore, inbefore - inlow))
  meas tran refbefore find v(reference) at=$&tbefore
  meas tran refhigh max v(reference) from=$&tbefore to=$&tafter
  meas tran reflow min v(reference) from=$&tbefore to=$&tafter
  let kick_reference = max(kick_reference, max(refhigh - refbefore, refbefore - reflow))
  let k = k + 1
end

* power over whole clock cycles
let tfirst = 500.0p
let tlast = tfirst + 16 * 125p
meas tran slicer_current avg i(vslicer) from=$&tfirst to=$&tlast
meas tran reference_high max v(reference) from=$&tfirst to=$&tlast
meas tran reference_low min v(reference) from=$&tfirst to=$&tlast

* idle: q holds the last decision (high) and qb stays low while the data swings -20 mV and +20 mV
let tidle = 2850p
let tidle_end = tidle + 8 * 125p
meas tran idle_q_low min v(q) from=$&tidle to=$&tidle_end
meas tran idle_qb_high max v(qb) from=$&tidle to=$&tidle_end
meas tran idle_current avg i(vslicer) from=$&tidle to=$&tidle_end
let slicer_idle_q_droop_mv = 1000 * (supply - idle_q_low)
let slicer_idle_qb_rise_mv = 1000 * idle_qb_high
let slicer_idle_power_uw = -1e6 * idle_current * supply

let slicer_clk_to_q_2mv_ps = 1e12 * worst_small
let slicer_clk_to_q_20mv_ps = 1e12 * worst_large
let slicer_errors = errors
let slicer_decisions = count
let slicer_power_uw = -1e6 * slicer_current * supply
let kickback_in_mv = 1000 * kick_in
let kickback_reference_mv = 1000 * kick_reference
let kickback_mv = max(kickback_in_mv, kickback_reference_mv)
let reference_drift_mv = 1000 * (reference_high - reference_low)
echo "slicer_clk_to_q_2mv_ps = $&slicer_clk_to_q_2mv_ps"
echo "slicer_clk_to_q_20mv_ps = $&slicer_clk_to_q_20mv_ps"
echo "slicer_errors = $&slicer_errors"
echo "slicer_decisions = $&slicer_decisions"
echo "slicer_power_uw = $&slicer_power_uw"
echo "kickback_in_mv = $&kickback_in_mv"
echo "kickback_reference_mv = $&kickback_reference_mv"
echo "kickback_mv = $&kickback_mv"
echo "reference_drift_mv = $&reference_drift_mv"
echo "slicer_idle_q_droop_mv = $&slicer_idle_q_droop_mv"
echo "slicer_idle_qb_rise_mv = $&slicer_idle_qb_rise_mv"
echo "slicer_idle_power_uw = $&slicer_idle_power_uw"

* input capacitance in reset and while deciding
alter vdata ac = 1
let cin_reset = 0
let cin_decide = 0
ac lin 1 1g 1g
let cin_reset = abs(imag(i(vprobe) / v(in_pin))) / (2 * pi * 1e9)
alter vck pulse = [ 0 0 0 12p 12p 50p 125p ]
ac lin 1 1g 1g
let cin_decide = abs(imag(i(vprobe) / v(in_pin))) / (2 * pi * 1e9)
let slicer_cin_ff = 1e15 * max(ac1.cin_reset, cin_decide)

echo "slicer_cin_ff = $&slicer_cin_ff"
.endc
.end
