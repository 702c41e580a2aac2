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

