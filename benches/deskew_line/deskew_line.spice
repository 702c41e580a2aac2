deskew line code sweep
vsup vdd 0 {vdd}
vdeskew vdd_deskew 0 {vdd}

* drive an 8 GHz CMOS clock through a receiver-like output inverter
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
rclock clock_source clock_drive {100*res_scale}
Ndrivep clock_in clock_drive vdd vdd pmos_lvt l=21n nfin=8
Ndriven clock_in clock_drive 0 0 nmos_lvt l=21n nfin=8

* hold the code pins from static register outputs
vc0 code0_source 0 dc 0
vc1 code1_source 0 dc 0
vc2 code2_source 0 dc 0
vc3 code3_source 0 dc 0
vc4 code4_source 0 dc 0
vc5 code5_source 0 dc 0
vc6 code6_source 0 dc 0
rc0 code0_source code0 {1k*res_scale}
rc1 code1_source code1 {1k*res_scale}
rc2 code2_source code2 {1k*res_scale}
rc3 code3_source code3 {1k*res_scale}
rc4 code4_source code4 {1k*res_scale}
rc5 code5_source code5 {1k*res_scale}
rc6 code6_source code6 {1k*res_scale}

xdut clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd_deskew 0 deskew_line
xsplit clock_out ck ckb vdd 0 phase_splitter

* load each phase with a slicer's clock inverter (nfin 4/2), ck also with the deserialiser
Nslicer0p slicer0 ck vdd vdd pmos_lvt l=21n nfin=4
Nslicer0n slicer0 ck 0 0 nmos_lvt l=21n nfin=2
Nslicer1p slicer1 ckb vdd vdd pmos_lvt l=21n nfin=4
Nslicer1n slicer1 ckb 0 0 nmos_lvt l=21n nfin=2
cdeserialiser ck 0 {2f*cap_scale}

.option noinit
.csparam supply={vdd}
.control
save v(clock_in) v(clock_out) i(vdeskew)
let half = supply/2
let max_step = -1
let min_step = 1
let duty_shift = 0
* create every loop vector in the constants plot, so it outlives each transient
let first_rise = 0
let first_fall = 0
let last_rise = 0
let last_fall = 0
let step_rise = 0
let step_fall = 0
let larger = 0
let smaller = 0
let shift = 0
let mid_power = 0
let min_swing = 1
let rise_delay = 0
let fall_delay = 0
let window_rise = 0
let window_fall = 0
let swing = 0
let code = 0
while code < 128
  * set the code pins
  let bit = 0
  while bit < 7
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end

  * measure both edges through the line
  * Code 0 counts edges from the operating point. Every later code looks for the output
  * edge near the previous code's delay, since the delay exceeds two clock periods at ss.
  tran 1p 1000p
  if code = 0
    meas tran rise_delay trig v(clock_in) val=$&half rise=1 targ v(clock_out) val=$&half rise=1 > /dev/null
    meas tran fall_delay trig v(clock_in) val=$&half fall=1 targ v(clock_out) val=$&half fall=1 > /dev/null
  else
    meas tran input_rise when v(clock_in)=$&half rise=3 > /dev/null
    meas tran input_fall when v(clock_in)=$&half fall=3 > /dev/null
    let window_rise = input_rise + last_rise - 40p
    let window_fall = input_fall + last_fall - 40p
    meas tran output_rise when v(clock_out)=$&half rise=1 td=$&window_rise > /dev/null
    meas tran output_fall when v(clock_out)=$&half fall=1 td=$&window_fall > /dev/null
    let rise_delay = output_rise - input_rise
    let fall_delay = output_fall - input_fall
  end
  meas tran supply_current avg i(vdeskew) from=750p to=1000p > /dev/null
  meas tran output_high max v(clock_out) from=750p to=1000p > /dev/null
  meas tran output_low min v(clock_out) from=750p to=1000p > /dev/null
  let swing = output_high - output_low
  let min_swing = (min_swing + swing)/2 - abs(min_swing - swing)/2
  echo "code $&code rise $&rise_delay fall $&fall_delay"

  * track the steps between adjacent codes
  if code > 0
    let step_rise = rise_delay - last_rise
    let step_fall = fall_delay - last_fall
    let larger = (step_rise + step_fall)/2 + abs(step_rise - step_fall)/2
    let smaller = (step_rise + step_fall)/2 - abs(step_rise - step_fall)/2
    let max_step = (max_step + larger)/2 + abs(max_step - larger)/2
    let min_step = (min_step + smaller)/2 - abs(min_step - smaller)/2
  else
    let first_rise = rise_delay
    let first_fall = fall_delay
  end
  let shift = abs(fall_delay - rise_delay)
  let duty_shift = (duty_shift + shift)/2 + abs(duty_shift - shift)/2
  if code = 64
    let mid_power = -supply_current*supply
  end
  let last_rise = rise_delay
  let last_fall = fall_delay
  let code = code + 1
end

* print the figures
let range_rise = last_rise - first_rise
let range_fall = last_fall - first_fall
let range_ps = 1e12*((range_rise + range_fall)/2 - abs(range_rise - range_fall)/2)
let max_step_ps = 1e12*max_step
let min_step_ps = 1e12*min_step
let deskew_duty_shift_ps = 1e12*duty_shift
let deskew_delay_code0_ps = 1e12*first_rise
let deskew_power_mw = 1e3*mid_power
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "deskew_duty_shift_ps = $&deskew_duty_shift_ps"
echo "deskew_delay_code0_ps = $&deskew_delay_code0_ps"
echo "deskew_power_mw = $&deskew_power_mw"
let deskew_min_swing_mv = 1e3*min_swing
echo "deskew_min_swing_mv = $&deskew_min_swing_mv"
echo "deskew sweep done"
* report the analysis time for the sign-off time table
rusage time
.endc
.end
