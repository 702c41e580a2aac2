# Lane bench: slicer clock at the first compared bit

## Symptom

In the clean-clone sign-off run of commit d79b750 the lane bench at tt measured CK high for 70.97 ps over the four cycles before the first compared bit, 8.47 ps off 62.5 ps, although the duty bench's settle deck at the same code had ended at 61.94 ps. The bench's own run `build/lanebench/base_tt` (schematic, tree of commit 5e4e559) gave 69.48 and 70.76 ps in its two runs.

## Cause

The runs started only the duty loop's five slow nodes from the settle deck. The rest of the RX clock path's slow state started from zero charge: the clock receiver's self-bias and the pad side of its 20 fF coupling capacitor, the loop's first filter sections and the second stage's bias, and the deskew line's load plates, which settle through 1 Mohm in about 1 ns. The receiver then ran off its operating point while the loop was already closed, and the loop integrated the error.

A second cause remains with any start state. Every run starts with no clock anywhere, so the first edge reaches CK only about 0.6 ns after time 0 at tt, through the TX clock path, the clock channel, the receiver and the deskew line. Until then CK rests at one level, the loop's two averages split apart, and the integrator moves `control` by up to 140 mV. The direction and size of that step depend on how the fast nodes of the clock path come out of zero charge.

Short trial runs at tt (4.5 ns, deskew code 36, schematic) show the effect of each start state. The CK high time is the mean of the four cycles before 2.84 ns, where the bench's first compared bit falls.

| Run | Nodes started from the settle deck | `control` over the first 2 ns (V) | CK high before 2.84 ns (ps) |
|---|---|---|---|
| `build/lanebench/exp/tt_v1` | the loop's five, the receiver bias and the pad | 0.139 to 0.299 | 60.65 |
| `build/lanebench/exp/tt_v2` | every node of the duty corrector, the receiver bias, the pad and the deskew plates | 0.280 to 0.373 | 62.61 |
| `build/lanebench/exp/tt_v4` | every node of the RX clock path at the instant whose pad phase matches the lane's | 0.280 to 0.352 | 61.81 |
| `build/lanebench/exp/bs_tt36` | the bench's set (below) | 0.252 to 0.362 | 62.52 |

Starting the receiver and the deskew plates settled removes the 8 ps error. Without the plates, CK also drifted by 2 ps against the pad over the first 3.75 ns (`tt_v1`), where it held within 0.2 ps from 1.75 ns with them. The snapshot of `tt_v4` keeps the clock running in the deskew line at time 0, which shortens the gap at CK to about 0.3 ns, but it needs the lane's pad phase and every node of the path, and it did not settle CK sooner than `bs_tt36`.

## Fix

`settle_clock_path()` in `benches/lane/lane.py` runs the duty bench's settle deck at the trained code and records 46 slow nodes: the loop's five, both first filter sections and the second stage's bias, the receiver's self-bias, the pad, and the deskew line's 36 load plates (every node of the line held at vdd through a resistor). The runs start each of them at its mean over the deck's last 12 cycles, with both RX supplies given in `.ic`. The deck runs 10 ns at tt and ff and 16 ns at ss, where the loop's last 0.5 ps takes up to 5.6 ns. Its state starts the runs whenever its CK high time is within 3 ps of 62.5 ps, also while it still drifts, and the bench prints `settled_ck_high_ps` and `settle_drift_ps`.

The CK high time is now measured apart from the received bytes. A late clock fails only `ck_high_error_at_first_bit_ps`, and the runs' bits are still compared. The bench also prints CK high over each run's last 16 cycles.

With the fix the bench at tt (`build/lanebench/a3_tt`, schematic, tree of commit 8c007a3 with this change) measured CK high 62.55 and 63.76 ps before the first compared bit, an error of 1.26 ps, with the settle deck at 61.99 ps and the runs' last 16 cycles at 61.73 and 61.95 ps. The start gap still lengthens CK high to about 76 ps in the first nanosecond, and the loop recovers by about 1.75 ns.

## At ss

In the clean-clone sign-off run of commit 2381fd8 the lane bench at ss measured CK high 57.74 and 59.98 ps over the four cycles before the first compared bit at 2.87 ns, 4.76 ps off, although the settle deck had ended at 61.66 ps. The first edge reaches CK later at ss, and the loop takes longer to recover from the start gap. In those runs' CK records, the mean CK high over four cycles was 43 to 44 ps at 2.33 ns and rang up to 66.6 and 68.1 ps near 3.3 and 3.8 ns, and it came within 1.5 ps of 62.5 ps only from about 4.8 ns on.

The lane therefore sends six start-up words at ss and two at tt and ff (`warmup_words()` in `benches/lane/lane.py`, taken from `SIGNOFF_PROCESS` where signoff sets it). The first compared bit falls at 4.87 ns at ss, and tt and ff cost what they did before. At ss the runs simulate 1218 bits in place of 1154.

With this change the lane bench at ss (`signoff sim signoff/coulane.toml lane --corner ss`, run folder `build/sslane/signoff/lane_ss/spec/lane/ss`, schematic) measured CK high 61.03 and 63.92 ps before the first compared bit, an error of 1.47 ps, with the settle deck at 61.66 ps and the runs' last 16 cycles at 62.00 and 62.18 ps. The bench cost 3848 CPU s, 3.76 CPU s a compared bit.

Note that at ss CK's high time also changes from one cycle to the next once the loop has settled. Over the sign-off runs of 2381fd8 after 8 ns, the single cycles had a standard deviation of 4.2 ps with aggressor edges half a UI from the victim's and 2.6 ps with aligned aggressors. The mean over four cycles ran from 55.2 to 67.1 ps and from 58.4 to 64.1 ps, while the mean over 16 cycles stayed within 60.2 to 63.2 ps. The figure before the first compared bit can therefore move by several ps with the bit's position, even with the loop settled.


## Three start-up words at ss

On the tree of commit f8ceb3f the logic trains the lane at ss to deskew code 20, and CK at the slicers comes back from the start well before the sixth word. A 3 ns run at ss that also records the clock path (`build/lane/explore_ss/base`, schematic, the bench's run 0 deck with the settle deck's 62 nodes) shows where the first edges go.

| Node | First regular rising edge | First cycles |
|---|---|---|
| TX clock pad | 0.03 ns | |
| RX clock pad | 0.13 ns | |
| Clock receiver output | 0.20 ns | high for 42, 73, 83 and 75 ps |
| Deskew line output | 0.67 ns | the same four cycles, 0.47 ns later |
| CK at the slicers | 1.19 ns | high for 324 ps from 0.85 ns before it |

The TX clock lane and the clock channel start from zero charge, so the RX pad falls from its settled mean of 122 mV to almost 0 V before the first wave arrives, and the receiver's coupling capacitor pulls its self-bias from 324 down to 210 mV. The receiver's first four cycles therefore come out with high times from 42 to 83 ps. The duty corrector cannot pass their 41 ps low halves, so CK stays high for 324 ps. CK's average rises to 0.42 V and CKB's falls to 0.24 V, and `control` falls from 0.33 to 0.25 V by 1.5 ns. CK high then dips to 46 ps at 2 ns and comes back within 3 ps of 62.5 ps by 2.75 ns in both runs of the bench.

After that, the four-cycle mean follows the clock trace's aggressors rather than the start. Read from the runs of `build/lane/before_ss` (schematic, six start-up words), the CK high time over the four cycles before the first compared bit would have been as follows for each count of start-up words, because the runs are identical up to that bit.

| Start-up words | First compared bit | Run 0 | Run 1 | Error |
|---|---|---|---|---|
| 2 | 2.886 ns | 57.79 ps | 58.78 ps | 4.71 ps |
| 3 | 3.386 ns | 63.98 ps | 63.42 ps | 1.48 ps |
| 4 | 3.886 ns | 64.77 ps | 62.11 ps | 2.27 ps |
| 5 | 4.386 ns | 58.71 ps | 60.17 ps | 3.79 ps |
| 6 | 4.886 ns | 60.34 ps | 62.49 ps | 2.16 ps |

Run 0, whose aggressor edges fall half a UI from the victim's, leaves the 3 ps band as late as 36.2 ns, while run 1 stays inside it from 2.72 ns. A sixth word therefore buys no margin over a third, and the lane now sends three start-up words at ss, which brings the simulated bit times per compared bit from 1.189 to 1.143. The lane bench at ss with three words (`build/lane/after_ss`, `.venv/bin/python benches/lane/lane.py --corner ss --dir build/lane/after_ss`, schematic, fast build) measured CK high 63.98 and 63.42 ps before the first compared bit, an error of 1.48 ps, with 0 errors in 1024 bits at lags 19 and 21. `signoff sim signoff/coulane.toml lane --corner ss --out build/lane/signoff_ss` gave the same figures and met every lane row at ss, `lane_ck_high_at_start` included.

Note that the figure at ss can change by several ps whenever the design or the seeds move the aggressors' pattern against the clock, as the five-word line shows. Starting the TX clock lane and the clock channel settled might shorten the start's dip, which was not tried, but it would not remove this spread.

## Sixteen cycles from the first compared bit

Once the model's reference DACs settle with their own time constant and the reference search sweeps both ways, the logic trains the lane at ss to deskew code 22 instead of 57. At code 22 the four-cycle figure read 59.30 and 59.88 ps before the first compared bit, an error of 3.20 ps against 3, with the settle deck at 61.71 ps and the runs' last 16 cycles at 61.46 and 61.52 ps (`.venv/bin/python benches/lane/lane.py --corner ss --dir build/lane_ss1`, schematic, 0 errors in 1024 bits). The logic of commit 3f9877a, with its single upward sweep, trains the same lane on the same parameters to code 21 once the model's DACs settle with their time constant (run `build/dac_search/old_lane_ss`, model), so the move comes from the DAC's settling and not from the new sweep.

The runs are the same up to the first compared bit, so the same records give the figure for every count of start-up words, each mean of the two runs taken farthest from 62.5 ps:

| Start-up words | First compared bit | Four cycles before it, error | Sixteen cycles before it, error | Sixteen cycles from it, error |
|---|---|---|---|---|
| 3 | 3.386 ns | 3.20 ps | 8.57 ps | 1.02 ps |
| 4 | 3.886 ns | 3.40 ps | 7.34 ps | 1.31 ps |
| 5 | 4.386 ns | 1.67 ps | 3.29 ps | 1.18 ps |
| 6 | 4.886 ns | 3.29 ps | 1.19 ps | 1.67 ps |
| 7 | 5.386 ns | 0.72 ps | 0.57 ps | 1.25 ps |
| 8 | 5.886 ns | 1.07 ps | 1.30 ps | 0.92 ps |
| 9 | 6.386 ns | 1.46 ps | 1.25 ps | 1.04 ps |
| 10 | 6.886 ns | 4.04 ps | 1.44 ps | 0.95 ps |
| 11 | 7.386 ns | 0.67 ps | 1.25 ps | 0.79 ps |

The four-cycle figure leaves the 3 ps band again at ten words, 7 ns into a run whose loop has long settled, so it judges which aggressor pattern falls before the bit. Sixteen cycles before the bit reach back into the start's dip unless the lane sends six words or more, which at ss would add three words of 8 bits to each of the two runs of 512 compared bits and raise the simulated bit times per compared bit from 1.143 to about 1.19 (arithmetic on the runs' length, not a run). The mean over the sixteen cycles from the first compared bit stays within 0.8 to 1.7 ps of 62.5 ps for every count, and it still holds the loop's recovery wherever the loop has not settled by the first bit. The row `lane_ck_high_at_start` now reads `ck_high_error_at_start_ps`, that mean, and the bench prints the four cycles before the bit beside it as `ck_high_before_first_bit_ps`. The lane keeps three start-up words at ss.
