reference dac testbench

* supplies: the dac alone on vsup so its power is read there
vsup vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* code pins: static register outputs behind 1 kohm, decoded from one swept code
vcode code 0 pulse(0 0 1n 1p 1p 1 2)
bc0 c0 0 v = vdd * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
bc1 c1 0 v = vdd * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bc2 c2 0 v = vdd * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bc3 c3 0 v = vdd * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bc4 c4 0 v = vdd * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bc5 c5 0 v = vdd * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bc6 c6 0 v = vdd * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
rc0 c0 code0 {1k*res_scale}
rc1 c1 code1 {1k*res_scale}
rc2 c2 code2 {1k*res_scale}
rc3 c3 code3 {1k*res_scale}
rc4 c4 code4 {1k*res_scale}
rc5 c5 code5 {1k*res_scale}
rc6 c6 code6 {1k*res_scale}

xdac code0 code1 code2 code3 code4 code5 code6 out vdd 0 reference_dac

* load: the slicer's reference input, clock parked low
vin in 0 0.13
vclock clock 0 0
xslicer in out clock vdd q qb vdd_slicer 0 strongarm_slicer

.control
set noaskquit
let supply = @vsup[dc]
* sweep every code
dc vcode 0.5 127.5 1
let level = v(out)
let power = -i(vsup) * supply

* step and monotonicity
let step = level[1,127] - level[0,126]
let dac_step_max_mv = 1000 * vecmax(step)
let dac_step_min_mv = 1000 * vecmin(step)
let dac_top_mv = 1000 * level[127]
let dac_bottom_mv = 1000 * level[0]
let dac_monotonic = 1
if vecmin(step) <= 0
  let dac_monotonic = 0
end
let dac_power_uw = 1e6 * vecmax(power)
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_top_mv = $&dac_top_mv"
echo "dac_bottom_mv = $&dac_bottom_mv"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_power_uw = $&dac_power_uw"

* settle to a tenth of a step after one-code steps: near the eye centre, and the major carry that switches every leg
* Use a 10 ps step here because the settling is a slow RC tail with no fast edge after the code change.
alter @vcode[pulse] = [ 36.5 37.5 1n 1p 1p 1 2 ]
tran 10p 120n
let target = v(out)[length(v(out)) - 1] - 0.1 * 3.5m * const.supply / 0.7
meas tran settle_37 when v(out)=$&target cross=last
alter @vcode[pulse] = [ 63.5 64.5 1n 1p 1p 1 2 ]
tran 10p 120n
let target = v(out)[length(v(out)) - 1] - 0.1 * 3.5m * const.supply / 0.7
meas tran settle_64 when v(out)=$&target cross=last
let dac_settle_ns = 1e9 * (max(tran1.settle_37, tran2.settle_64) - 1n)
echo "dac_settle_ns = $&dac_settle_ns"
quit
.endc
.end
