# Model: clock delays folded into one period

The extraction gave `rx_ck_ps`, `tx_divider_ps` and `rx_common_ps` as phases modulo the 125 ps clock period, and the ff to ss ramp moved each linearly from its ff value to its ss value. At one corner the fold does no harm, because the model's dividers and slicer clocks count master edges by time. In a ramp it does. The clock path to the slicers carries about 200 ps of CMOS delay that the data path lacks, so its true change from ff to ss is more than two periods, while the folded values moved by a fraction of one. The TX divider's folded value even ran backwards.

| Delay | ff, folded | ff, absolute | ss, folded | ss, absolute |
|---|---|---|---|---|
| `rx_ck_ps` | 67.0 | 442.0 | 102.4 | 727.4 |
| `tx_divider_ps` | 87.9 | 87.9 | 24.4 | 149.4 |
| `rx_common_ps` | 121.4 | 246.4 | 103.0 | 353.0 |

The figures are from the transistor decks of `benches/model/extract.py` (runs `build/tracking/ff/extract` and `build/tracking/model_ss/extract`, schematic). With the folded values, the eye moved against CK by 112 ps over the ramp instead of 237 ps (CK delay change less the TX divider and TX latency changes).

The extraction now sums each delay over segments of the clock path that are each shorter than one period (see the model document, section Parameters). The deskew line at code 0 is longer than a period (197 ps at ff, 387 ps at ss in the lane), so it takes the copy nearest the deskew deck's own code 0 delay. The clock channel takes the copy nearest the data channel's delay. The sum fixes the whole periods of the folded phase, so the model's edges at one corner do not move. The parameter file carries `clock_delays_absolute 1`, and the model refuses a ramp between files that lack it.
