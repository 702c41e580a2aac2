# Model: settled levels sampled on the next edge

The extraction took `high_level` and `low_level` at the centre of the last bit of each run of eight or nine equal bits at the slicer input. The edges at the slicer input take about half a UI from start to mid-level, so the next edge has already begun at that instant, and the sample depends on where the bit boundaries are placed.

The step deck at tt gave the same waveform with four and with seven warm-up words (the largest slicer input in each half nanosecond agreed to 0.1 mV). The pattern search placed bit 0 5.9 ps later in the shorter record, and the high level moved from 282.0 mV to 267.4 mV, although the slicer input in the bit before was 285.8 mV and 285.9 mV in the two records (schematic, runs `build/model/extract_tt` and `build/extract/tt`). A high level that is too low also bends the step responses, because their tails are pulled onto the settled swing.

The levels are now taken at the centre of the next to last bit of each run, where the next edge has not started. The TX pad's levels for the lane bench are taken in the same way.

## Phases across the period boundary

The phase of a periodic edge (`rx_ck_ps`, `tx_divider_ps`, `rx_common_ps` and now `victim_edge_s`) was unwrapped around the plain median of the folded phases. Edges that fall on both sides of the period boundary split into two groups, and the plain median then lies between them, half a period away from both. Rising crossings at 6 ps and falling crossings at 58.5 ps of a 62.5 ps UI gave 32.25 ps instead of 1.0 ps. The phases are now unwrapped around their circular mean, and `tests/test_model.py` checks this case.
