# Lane measurements

The lane testbench turns ngspice waveforms into figures with the functions in `tools/lanemeasure.py`. Every function raises `MeasureError` on a missing, malformed or out-of-range input, so a figure is never reported as zero from a bad record. Each function has known-answer tests in `tests/test_lanemeasure.py`, whose cases and expected answers are in `tests/cases/measure_*.toml`. Run them with `python3 -m pytest tests/test_lanemeasure.py`.

| Function | Result | Unit |
|----------|--------|------|
| `eye` | `height_v`, `width_ui`, `best_phase_ui`, `threshold_v` | V, UI, UI, V |
| `pwd` | even/odd pulse-width distortion | s |
| `compare_bits` | errors, bits compared, lag | bits |
| `energy_per_bit` | link energy per bit | J |
| `energy_per_bit_charged` | energy per bit with the clock path on one lane | J |

## Test patterns

PRBS7 uses the polynomial x^7 + x^6 + 1 and PRBS31 uses x^31 + x^28 + 1, each in a Fibonacci LFSR. The seed is the start state of the register and holds the bits sent just before the first output bit, with bit 0 the latest. Each output bit is the exclusive OR of the bits sent 7 and 6 places earlier (31 and 28 for PRBS31). Seed 1 starts PRBS7 with 0000011000010100.

## Waveform records

Waveforms are read from ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`. The header names the columns, with time first, and the record must hold at least two rows of finite numbers with strictly increasing time. Values between the points are interpolated linearly, and a sample outside the record is an error.

## Bit comparison

Received bits are compared with sent bits at every lag from 0 to `max_lag`, where lag L means that received bit L + i carries sent bit i. Every lag compares the same count of bits, the smaller of the sent length and the received length less `max_lag`, and that count must be at least 32. The lag with the fewest errors is reported. When two lags tie, the comparison fails because the alignment is unknown, so keep `max_lag` below 127 on PRBS7.

## Eye

The eye is measured on known data at one node. Bit i occupies the interval from t_first + i UI to t_first + (i + 1) UI, and it is sampled at 64 phases spaced evenly across that interval. At each phase the inner opening is the lowest sample of any one minus the highest sample of any zero. The eye height is the largest inner opening over the phases, and the best phase is where it occurs (the middle of a flat top). The threshold is the midpoint of the inner opening at the best phase.

The eye width is the part of the UI over which a sample at that threshold separates every one from every zero. It is measured as one contiguous span around the best phase, with its ends interpolated linearly between phases. Past the UI edge each bit keeps its label, so an eye that straddles the edge is measured whole, and the width never exceeds 1 UI. A closed eye has a negative height and zero width.

Note that the height is searched only over the phases inside the nominal UI. Set t_first close to the start of the bits at the node, so that the centre of the eye falls inside the UI.

## Pulse-width distortion

Even/odd pulse-width distortion is the mean width of the even bits minus the mean width of the odd bits over a PRBS, with both polarities counted. Bit k starts at boundary k (t_first + k UI) and is even when k is even. A positive value means the even bits are longer.

Each threshold crossing is assigned to its nearest nominal boundary, and its error is its time minus that boundary. The errors are averaged at even and at odd boundaries, separately for rising and for falling crossings, and the two polarities are then averaged with equal weight. The distortion is twice the odd mean minus the even mean, because an even bit starts at an even boundary and ends at an odd one. Rise/fall asymmetry moves every crossing of one polarity by the same amount, so it cancels.

The measurement fails when either parity lacks a rising or a falling crossing (as on a 1010 clock pattern, where even/odd and rise/fall cannot be told apart), or when a crossing lies more than UI/3 from its boundary, which means t_first is not aligned with the data. Crossings before boundary 0 are ignored. Moving t_first by one UI swaps even and odd bits and flips the sign.

## Energy per bit

The energy per bit is the link's: the data lane's power plus one sixteenth of the clock lane and the shared clock path (TX clock buffer and distribution, clock receiver and spine, common dividers), divided by 16 Gb/s. With a data lane of 8.5 mW, a clock lane of 6 mW and a shared path of 12 mW this gives (8.5 + 18/16) mW / 16 Gb/s = 0.6016 pJ/bit. The charged figure puts the whole clock lane and shared path on one data lane, 1.656 pJ/bit for the same powers. A negative or non-finite power is an error.

## Cost figures

The lane bench counts the simulated time of every lane deck in UI as `bits_simulated`, with the reset, start-up and tail included. `simulated_per_compared_bit` divides it by the bits compared, and `cpu_s_per_compared_bit` divides the CPU seconds of every process that the bench waited for by the same count. Two runs of 70 words after a 1.06 ns reset, each comparing 512 bits, give 2 x 576.96 / 1024 = 1.127. A count that is not a positive number, or more bits compared than simulated, is an error.
