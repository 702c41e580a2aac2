crossings known-answer deck
vsup vdd 0 {vdd}
.tran 1p 1n
.meas tran delay_ps param='1e12*1p'
.control
run
let k = 0
while k < 3
  meas tran loop_value find v(vdd) at=1p
  if k = 1
    echo "inner k = $&k"
  end
  let k = k + 1
end
meas tran after_loop find v(vdd) at=2p
echo "swing_mv = $&k"
echo "deck done"
.endc
.end
