# Lane: lane divider loses pulses at ss

## Symptom

In the clean-clone sign-off run of commit 2381fd8 the lane bench at ss trained on the model to deskew code 23 and references 39 and 40, and started both runs from 62 settled nodes of the RX clock path (settle deck at 61.66 ps, drifting 0.01 ps). Run 1, with aggressor edges aligned to the victim's, compared 512 bits with no error. Run 0, with aggressor edges half a UI from the victim's, gave 189 errors in 420 bits at a lag of 4, where run 1 found its bytes at a lag of 19.

The RX 2 GHz clock of run 0, which the deserialiser's lane divider makes from CK, had 55 rising edges where run 1 had 70. Its intervals ran from 492 ps to 1871 ps, so the divider swallowed CK pulses again and again, and the bytes were sampled at the wrong times. CK at the slicer pins kept running in both runs (schematic, run folders `build/signoff/coulane/spec/lane/ss/run0` and `run1` of that sign-off run).

## Cause

The lane divider's toggle flip-flop could not finish a toggle within half of the 8 GHz period at ss, so it kept every pulse only while CK was high for about 49 to 64 ps of the 125 ps period. The CK that the lane delivers at ss changes its high time from one cycle to the next. After 2 ns, 52 of run 0's 271 cycles were high for more than 66 ps and 32 were low for less than 56 ps (high 45.6 to 70.3 ps, low down to 50.9 ps), against 11 and 1 of run 1's cycles. Cycles outside the window lost pulses, so the run with more of them failed.

In the old cell the master latch took its input straight from the slave's storage node through two transmission gates in series. While the clock was low the slave's input gate was off, so the master's whole load hung on that node, which only a keeper of one fin drove. With a steady clock high for 55 ps at ss the master node swung only from 0.05 to 0.53 V and the slave node from 0.08 to 0.54 V (`build/sslane/char/base_h62.5_a0.0`, schematic), so each toggle started short of the rail, and a short high or low phase left one of the two latches unwritten.

These runs locate the cause.

| Run | What it shows |
|---|---|
| `build/sslane/replay/run0` | Run 0's CK waveform from the sign-off run, replayed through 1 ohm into the deserialiser alone with an ideal supply, loses pulses in the same way (2 GHz intervals of 629, 996, 752 and 622 ps in the first 9 ns, the last two also seen in the lane at 7.56 and 8.31 ns). Crosstalk into the divider's own nodes and supply noise play no part. The same replay with the new cell (`build/sslane/replay/run0_a`) kept every pulse, with 15 intervals of 495 to 517 ps. |
| `build/sslane/window_ss_old` | The deserialiser bench with a steady 8 GHz clock from an inverter, swept over the CK high time (`benches/rx_deserialiser/clock_window.py --corner ss`, old cell through `SIGNOFF_NETLIST`). |
| `build/sslane/window_ss2` | The same sweep with the new cell. |

## Fix

The master's input now comes from the slave keeper's NOR output (`toggle_slave_fb`) through the toggle path, in place of the slave's storage node. That NOR is an always-driven copy of the slave's value with the same polarity and the same reset state, so the logic, the slip path and the reset are unchanged. The NOR was widened to pfin=3 in its two-stack and nfin=2, because it now also drives the master input. The slave node no longer carries the master's load. In the same steady 55 ps case the master now swings from -0.01 to 0.64 V and the slave from 0.01 to 0.62 V (`build/sslane/char/a_h62.5_a0.0`).

The deserialiser bench's clock window at ss (`clock_window.py`, schematic, 3 ns a case with the counting from 1 ns) gives the following, with CK high times measured at the divider's clock pin.

| Cell | CK high kept at 125 ps (ps) | With the period moving by 5 ps each cycle |
|---|---|---|
| old (commit 886680c) | 48.8 to 63.8; 38.8, 43.8 and 68.8 lose 4 of 16 pulses, 73.8 and above lose all 16 | 53.8, 61.3 and 73.8 ps kept |
| new | 28.8 to 83.9 (the sweep's lowest case is kept); 88.9 loses all 16 | 53.8, 61.3 and 73.8 ps kept |

The divider's own bench (`benches/clock_divider/clock_divider_tb.spice`, run folders `build/sslane/divbench/new_ss`, `new_tt`, `new_ff`, schematic) keeps the divide ratio, the reset and both slips at every corner. Clock to out is now 69.5 / 70.8 ps rising / falling at ss (68.1 / 86.5 ps before, `build/sslane/divbench/base_ss`), 47.9 / 49.8 ps at tt and 33.0 / 34.5 ps at ff, and the skew between `out` and `outb` fell from 9.9 ps to 1.3 ps at ss. The power at 8 GHz rose from 0.062 to 0.066 mW at ss.

With the new cell the lane bench at ss (`signoff sim signoff/coulane.toml lane --corner ss`, run folder `build/sslane/signoff/lane_ss/spec/lane/ss`, schematic, working tree at commit 2b3feb3) trained to the same codes 23, 39 and 40 and compared 1024 bits with no error. Both runs found their bytes at a lag of 19, and the eye at the slicer input was 159.9 mV and 0.752 UI.

The deskew code walk at ss (`benches/deskew_walk/deskew_walk.py --corner ss`, run folder `build/sslane/walk_ss`, schematic, 799 CPU s) now loses one lane divider pulse, on the walk from 62 to 65 and back, against 12 with the old cell. CK itself is unchanged there and still ranges from 37.0 to 86.4 ps high during the walk, which reaches the new cell's upper limit (83.9 ps kept and 88.9 ps lost with a steady clock).

