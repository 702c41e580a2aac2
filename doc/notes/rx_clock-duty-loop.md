# RX clock duty loop

## Cause

The first transistor lane failed at ss because CK reached the slicers high for only 39 ps of its 125 ps period (`rx_clock-duty-at-ss.md`). The error built up along the RX clock path. The clock receiver's buffer and spine driver gave -13 ps at the far spine tap, the deskew line up to 10 ps between its rising and falling delay at some codes, and the phase splitter -4 ps. Each stage had been balanced at tt, and the balance moved with the corner, so no single stage could be trimmed to fix it.

## Loop

Each data lane closes a duty loop around its own slicer clock pins. The `duty_corrector` cell sits between the deskew line and the phase splitter:

```
clock_in -> clock_delay -> deskew_line -> duty_corrector (in, out) -> phase_splitter -> CK, CKB -> slicers, deserialiser
                                              ^ ck_sense, ckb_sense <------------------- CK, CKB at the slicer pins
```

The fixed delay ahead of the deskew line (`clock_delay-eye-centre-at-ff.md`) brings the spine's clock to the rail, and the deskew line keeps a duty error near half the period within a factor of about 2 at every code (`deskew_line-duty-gain-at-ss.md`). The stage therefore always receives pulses that it can pass. The loop is not placed ahead of the line, because the line's delay of up to 0.6 ns and its duty gain would then sit inside the loop, and a trial of that order rang at every code at ss.

| Part | Circuit | Purpose |
|---|---|---|
| Averages | two RC sections of 25 kohm and 5 fF on each of CK and CKB | the mean of each clock, with about 10 mV of 8 GHz ripple and 0.25 ns of delay |
| First stage | PMOS slvt pair with an NMOS mirror load and a 50 kohm tail, about 3 uA at ss, each device sixteen in parallel on a source resistor (`rx_clock-duty-loop-mismatch.md`) | compares the two means |
| Second stage | NMOS of four mirror fins with a PMOS source of four fins, biased by a diode and 300 kohm | drives `control`, and holds the first stage's output at the mirror's voltage |
| Integrator | 40 fF with 30 kohm in series, from `control` back to the first stage's output | sets the loop's time constant, and its zero stops the overshoot after a slew |
| Start-up | 10 fF from `control` to each rail | starts `control` near mid-supply at power-up |
| Adjustable stage | inverter whose pull-up and pull-down are starved by `control`, with a weak rvt keeper each, and 0.7 fF on its output | a higher `control` slows the rise and speeds the fall of the internal node, which lengthens CK high |
| Output | inverter, nfin 4 | drives the splitter input |

The loop sets the means of CK and CKB equal, which is a CK high time of half the period whatever the receiver, spine, deskew code and splitter do. Opened at `control`, the stage moved CK high time from 15 to 83 ps at ss, 48 to 78 ps at tt and 59 to 77 ps at ff, so it covers the 23 ps that ss needs with room to spare. The slope is between about 140 and 240 ps/V at ss and about 80 ps/V at ff.

The amplifier has two stages so that its balance does not depend on the level of `control`. The second stage's NMOS is four copies of the mirror device, and its PMOS source carries about four mirror currents. In balance the first stage's output therefore sits at the mirror's own voltage, and both halves of the first stage see the same drain voltages at any `control`. The single-stage amplifier of the first cut had its output at `control` itself, and at ss that cost an offset of 18.6 mV (1.75 ps). In a DC trial of the cell alone (`build/duty2/amp`, schematic), the input that holds `control` at 0.28 to 0.42 V is between -0.6 and -1.3 mV at ss, -0.1 and -0.5 mV at tt and +0.3 and -0.2 mV at ff.

The integration is a Miller capacitor around the second stage, so the loop slews at the tail current over 40 fF (about 75 mV/ns of `control`) and keeps the 8 GHz ripple off `control`. The 30 kohm resistor in series puts a zero near the loop's crossover. Without it, a trial at ss with 60 fF and 12 kohm overshot by 13 ps after the slew from power-up (`build/duty2/trial/mB_ss`). With 100 fF or 60 fF the loop settled too slowly after a code change, and with 30 fF it rang (`build/duty2/trial`, runs T1 to T4, b1 and b2). The two 10 fF capacitors to the rails are small beside the Miller capacitor, so the second stage's pole stays fast, and they start `control` near half the supply from zero charge.

A deck that starts from the loop's settled nodes with `uic` must give the supply node its voltage in `.ic` as well. Otherwise the capacitor to vdd starts with no charge and lifts `control` at the first step. The first stage's output and the node between the Miller capacitor and its resistor are slow nodes too, and they belong in the settled state.

The cell draws about 10 uA at ss, 11 uA at tt and 12 uA at ff from its supply with its input held low (the same DC trial). The first cut drew 14 uW at ss.

The slicers are gated for idle by their own tail enable (`slicer_enable` on `rx_data_lane`), and their clock pins keep running. The loop therefore senses the same clock in idle as in operation, and wake finds it settled. `lane_slice` ties `slicer_enable` to the RX data supply.

## Remaining error

The loop settles CK high time about 0.8 ps short of 62.5 ps at ss, 0.5 to 0.6 ps short at tt and about 0.4 ps short at ff. The amplifier's offset accounts for about 0.1 ps of it with nominal devices. Threshold mismatch adds about 0.4 ps sigma at ss (`rx_clock-duty-loop-mismatch.md`). The rest comes from the waveforms' shape. The means of CK and CKB add up to slightly less than the supply because the two clocks overlap low at their crossings, so equal means do not put the crossings of CK exactly at half the period. A loop that senses the crossings instead of the means would remove this term. It has not been built, because the residual is well inside the 3 ps that the specification allows.

## Bench

`benches/duty/duty.py` runs the RX clock path (`rx_clock`, with its receiver, spine and dividers) and one `rx_data_lane`, so CK and CKB carry the real loads of both slicers' clock pins and the deserialiser's lane divider. The RX clock pad is fed from a pulse source behind 50 ohm with 25 ps edges (10 to 90 %) and a high level of 284, 261 and 301 mV at tt, ss and ff, which are the levels the lane bench's clock channel delivers. The data pad is held at its high level, and the transient takes steps of at most 4 ps.

| Run | Start | Length | Gives |
|---|---|---|---|
| Idle | zero charge, code 64, slicer enable low | 12 ns, then 1.25 ns after the enable rises | CK high time before idle and in the first 8 cycles after wake, settling from zero charge, the settled nodes |
| Codes 0, 32, 96 and 127 | the idle run's settled nodes and the pad's mean, enable high | 9 ns each, two in parallel | CK high time over the last 12 cycles, its drift, and the time it takes to stay within 0.5 ps |

Code 64's figure is the mean of the first eight cycles after wake. A code run starts the pad at its mean because the clock receiver's coupling capacitor holds it. Without that, the receiver missed edges for about 2 ns and the loop was thrown off by up to 17 ps at code 32 at ss (`build/duty2/trial/T1_c32`). The bench exits non-zero if any code's high time still drifts by more than 0.25 ps between its last two windows, or if a run fails or has no clock. A failed code is reported and the other codes still give their figures, but the worst error is then not printed.

A step sequence in one deck (64, 0, 32, 96, 127) was not used, because the logic moves the deskew code by one step per word clock, and a jump of 64 codes is a harder test than silicon sees. The code runs are separate runs from code 64's settled state.

`benches/duty/check_deck.py` shows that the quiet data pad and the 4 ps steps do not move the figure. At ss, code 64, settled from zero charge in 12 ns, the bench's deck gave 61.648 ps and the deck with PRBS7 data and 2 ps steps 61.547 ps, 0.10 ps apart (`build/duty2/final/check_deck_ss`, schematic, 435 CPU s for both). That run used an earlier integrator (100 fF and 20 kohm), and was not repeated with the final one. In trial runs of 14 ns at ss with the first cut's cell, the PRBS deck took 21 CPU s per simulated ns and the bench's deck 13 s (`build/duty2/trial/full_ss`, `cheap_ss`).

## Figures

All figures come from `benches/duty/duty.py --corner C --dir build/clockpath/duty_C` on the schematics (ngspice, estimated wire loads), with the fixed delay and the 48-stage deskew line. The table gives CK high time at the slicer pins in ps. Code 64 is the mean of the first eight cycles after wake, and every other code is the mean of the last 12 cycles of its 9 ns run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code 0 | 61.98 | 61.75 | 62.14 |
| Code 32 | 61.90 | 61.63 | 62.09 |
| Code 64, after wake | 61.95 | 61.68 | 62.16 |
| Code 96 | 61.93 | 61.69 | 62.11 |
| Code 127 | 61.93 | 61.74 | 62.16 |
| Worst error from 62.5 ps | 0.60 | 0.87 | 0.41 |
| Before idle, code 64 | 61.98 | 61.74 | 62.14 |
| Farthest from 62.5 ps in the first 8 cycles after wake | 61.76 | 61.43 | 61.84 |
| Settling from zero charge to within 1 ps (ns) | 4.64 | 6.58 | 3.27 |
| Longest settling after a code change to within 0.5 ps (ns) | 4.46 | 5.09 | 3.98 |
| Bench CPU time (s) | 808 | 781 | 1048 |

Codes 96 and 127 lost the clock at ss before the deskew line was rebuilt (`rx_clock-duty-loop-clock-loss-at-ss.md`). The settling times after a code change include about 1 ns in which the clock path restarts, because a code run starts only the loop's slow nodes, the receiver bias and the pad from their settled values.

The bench costs 13 to 17 CPU minutes a corner on the loaded machine, which is over the 10 minutes aimed for. Most of it is the clock path itself. The first cut cost 26 to 28 CPU minutes a corner.

## Idle and wake

ngspice cannot afford 10 us of an 8 GHz clock, so the bench shows wake another way. The idle run holds the slicer enable low from zero charge for 12 ns, which is longer than the loop takes to settle, and then raises it. The state at the end of that idle is the state after any longer idle, 10 us included, because nothing in the lane changes in idle once the loop has settled. The bench prints CK high time over the last 1.5 ns of idle and the high time farthest from 62.5 ps among the first eight cycles after the enable rises.

## Settled state for the lane bench

`settled_state(corner, folder, code)` in `benches/duty/duty.py` settles the loop from zero charge at one corner and deskew code in 12 ns, in the bench's deck, and returns the mean voltage of the loop's slow nodes over the last 1.5 ns, named inside `rx_data_lane` (`xduty.ck_average`, `xduty.ckb_average`, `xduty.control`, `xduty.first_stage`, `xduty.miller`), with the CK high time and the settling time. The lane bench writes them as initial conditions of `xslice.xrx_data`, so its runs start with the loop settled.
