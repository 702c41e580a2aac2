# RX clock duty loop

## Cause

The first transistor lane failed at ss because CK reached the slicers high for only 39 ps of its 125 ps period (`rx_clock-duty-at-ss.md`). The error built up along the RX clock path. The clock receiver's buffer and spine driver gave -13 ps at the far spine tap, the deskew line up to 10 ps between its rising and falling delay at some codes, and the phase splitter -4 ps. Each stage had been balanced at tt, and the balance moved with the corner, so no single stage could be trimmed to fix it.

## Loop

Each data lane now closes a duty loop around its own slicer clock pins. The `duty_corrector` cell sits between the deskew line and the phase splitter:

```
clock_in -> deskew_line -> duty_corrector (in, out) -> phase_splitter -> CK, CKB -> slicers, deserialiser
                               ^ ck_sense, ckb_sense <------------------- CK, CKB at the slicer pins
```

| Part | Circuit | Purpose |
|---|---|---|
| Averages | two RC sections of 50 kohm and 10 fF on each of CK and CKB | the mean of each clock, with about 2 mV of 8 GHz ripple |
| Amplifier | PMOS slvt pair with an NMOS mirror load and a 100 kohm tail, about 2 uA | integrates the difference of the two means onto `control` |
| Integrator | 60 fF from `control` to each rail | sets the loop's time constant, and starts `control` near mid-supply at power-up |
| Adjustable stage | inverter whose pull-up and pull-down are starved by `control`, with a weak rvt keeper each, and 0.7 fF on its output | a higher `control` slows the rise and speeds the fall of the internal node, which lengthens CK high |
| Output | inverter, nfin 4 | drives the splitter input |

The loop sets the means of CK and CKB equal, which is a CK high time of half the period whatever the receiver, spine, deskew code and splitter do. Opened at `control`, the stage moved CK high time from 15 to 83 ps at ss (58 ps high at the deskew input), 48 to 78 ps at tt (60 ps) and 59 to 77 ps at ff (66 ps), in trial decks with a 100 ohm pulse source ahead of the deskew line at code 64. It therefore covers the 23 ps that ss needed with room to spare.

The first cut had no keepers. Its stage stopped switching at either end of `control` and moved CK high time by up to 1100 ps/V near the middle, so a few millivolts of ripple on `control` would have moved the high time by picoseconds. The rvt keepers bound the starving and keep a running clock at any `control`, and the 0.7 fF on the internal node sets the range. The slope is now about 240 ps/V at ss and 80 ps/V at ff.

The integrator is split between the two rails, so `control` powers up near half the supply, where the stage is close to its settled point. A deck that starts from the loop's settled nodes with `uic` must therefore give the supply node its voltage in `.ic` as well. Otherwise the capacitor to vdd starts with no charge and, by the same coupling that starts `control` at half the supply from zero charge, lifts `control` about half the supply above its initial condition at the first step.

The cell draws 14 uW at ss and 19 uW at ff (trial deck with the cell on its own supply, deskew line, splitter and both slicers, 16 ns).

The slicers are gated for idle by their own tail enable (`slicer_enable` on `rx_data_lane`), and their clock pins keep running. The loop therefore senses the same clock in idle as in operation, and wake finds it settled. `lane_slice` ties `slicer_enable` to the RX data supply.

## Figures

All figures come from `benches/duty/duty.py` on the schematics (ngspice, estimated wire loads). The bench feeds the RX clock pad from a pulse source behind 50 ohm with 25 ps edges (10 to 90 %) and a high level of 284, 261 and 301 mV at tt, ss and ff, which are the levels the lane bench's clock channel delivers. The load is the real `rx_data_lane`, with both slicers, both DACs and the deserialiser, and the data pad carries PRBS7.

The table gives CK high time at the slicer pins in ps, with the drift of the last 1.5 ns window against the one before in parentheses. Code 64 is the mean of the first eight cycles after wake in the idle run, which settles from zero charge. Every other code starts from the idle run's settled nodes and runs 10 ns. The ff and tt columns come from the bench's runs in `build/duty/bench_ff` (1664 CPU s) and `build/duty/bench_tt` (1550 CPU s). At ss the bench was stopped after the idle run and code 0 (`build/duty/bench_ss`, 840 CPU s), when code 0 showed that 10 ns do not settle the loop there.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code 0 | 60.83 (+0.41) | 57.95 (-0.18, still moving) | 61.90 (+0.14) |
| Code 32 | 59.67 (+0.95) | not run | 61.08 (+0.39) |
| Code 64, after wake | 61.84 | 59.80 | 62.14 |
| Code 96 | 59.41 (+0.84) | not run | 61.00 (+0.24) |
| Code 127 | 60.79 (+0.41) | not run | 61.87 (-0.02) |
| Before idle, code 64 | 61.67 | 59.63 | 61.98 |
| Farthest from 62.5 ps in the first 8 cycles after wake | 61.61 | 59.59 | 61.95 |
| Settling from zero charge to within 1 ps (ns) | 9.6 | 14.7 | 7.6 |

The loop holds CK within 3 ps of 62.5 ps wherever it has settled, at ff over every code and at tt and ss at code 64. It has not met the row at every code. At tt and at ss the code runs end while the high time still moves toward its settled value, and at ss the settled value at code 64 is already 2.87 ps short. The causes and the open fix are in `rx_clock-duty-loop-error-at-ss.md`. The bench exits non-zero at every corner because a code's high time still drifts by more than 0.25 ps a window at the end of its run.

The lane bench at ss (`benches/lane/lane.py --runs 1 --words 8`, `build/duty/lane_ss`) still simulates with the loop in place. It started the loop from zero charge, without the settled nodes, so CK high time moved between 19 and 73 ps during its 9 ns run, and it compared 32 bits with 10 errors. This shows that the slice still simulates and nothing about the loop's settled state.

## Idle and wake

ngspice cannot afford 10 us of an 8 GHz clock, so the bench shows wake another way. One run holds the slicer enable low from zero charge for 20 ns, which is longer than the loop takes to settle, and then raises it. The state at the end of that idle is the state after any longer idle, 10 us included, because nothing in the lane changes in idle once the loop has settled. The bench prints CK high time over the last 1.5 ns of idle and the high time farthest from 62.5 ps among the first eight cycles after the enable rises. Only 21.25 ns were simulated in that run.

## Settled state for the lane bench

`settled_state(corner, folder, code)` in `benches/duty/duty.py` settles the loop from zero charge at one corner and deskew code in 20 ns and returns the mean voltage of `xduty.ck_average`, `xduty.ckb_average` and `xduty.control` over the last 1.5 ns, with the CK high time. The lane bench writes them as initial conditions of `xslice.xrx_data`, so its runs start with the loop settled.
