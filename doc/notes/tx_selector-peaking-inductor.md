# TX selector peaking inductor

## Symptom

The series inductors L1 and L2 between the clock switches and the data pairs were drawn at 43 pH, sized from an internal-node capacitance of 3.6 fF. The peaking deck (`benches/tx_selector/tx_selector_peaking.spice`, run `build/sel/peak_tt`, schematic) gives ro = 154.9 ohm and C = 9.64 fF at the tt operating point of the present netlist, so the rule L = ro^2 C / 2 asks for 115.6 pH. The drawn 43 pH resonated with C/2 at 3.3 times the node's pole instead of twice it. The Q resistors R3 and R4 were written as 0.216 ohm times `res_scale`, so Q was 9.6 at ss and 10.6 at ff instead of 10.

## Cause

The capacitance was not measured again after the data pairs were widened and the node's wire loads were added. Nothing compared the drawn inductor with the operating point.

## Fix

L1 and L2 are now 116 pH and R3 and R4 are 0.583 ohm, both scaled with `ind_scale`, so Q is 10 at 8 GHz at every corner. The peaking deck prints the drawn inductance and its ratio to the required one (`peaking_l_drawn_ph`, `peaking_l_ratio`), and the small-signal bandwidth of out - outb with the d0 pair balanced at half the supply (`selector_bandwidth_ghz`, `selector_peaking_db`). `tests/test_tx_selector_peaking.py` runs the deck at tt and fails when the ratio is more than 10 % from 1. It fails on the 43 pH cell (ratio 0.372).

| Corner | ro (ohm) | C (fF) | Required L (pH) | Drawn L (pH) | Ratio |
|---|---|---|---|---|---|
| tt | 154.9 | 9.64 | 115.6 | 116.0 | 1.003 |
| ss | 230.2 | 9.16 | 242.6 | 127.6 | 0.526 |
| ff | 112.0 | 10.31 | 64.6 | 104.4 | 1.615 |

The rule is held at tt only, because ro moves by a factor of two over the corners.

## Effect

The selector testbench was run with the 116 pH inductor, with the 43 pH inductor, and without an inductor (`ind_scale` of 0.001, which also shorts the Q resistor). The runs are `build/sel/tran_with_C`, `tran_43p_C` and `tran_without_C`, and `build/sel/peak_with_C`, `peak_43p_C` and `peak_without_C` (schematic).

| Figure | Corner | 116 pH | 43 pH | None |
|---|---|---|---|---|
| Small-signal bandwidth (GHz) | tt | 45.37 | 45.24 | 45.17 |
| | ss | 38.20 | 38.11 | 38.07 |
| | ff | 53.24 | 53.23 | 53.23 |
| Rise time of out, 20 to 80 % (ps) | tt | 11.36 | 11.40 | 11.42 |
| | ss | 13.55 | 13.60 | 13.63 |
| | ff | 10.04 | 10.06 | 10.08 |
| Fall time of out, 20 to 80 % (ps) | tt | 5.29 | 5.36 | 5.40 |
| | ss | 5.66 | 5.70 | 5.73 |
| | ff | 4.30 | 4.40 | 4.47 |
| Eye width (UI) | tt | 0.9986 | 0.9984 | 0.9983 |
| | ss | 0.9495 | 0.9497 | 0.9498 |
| | ff | 0.9960 | 0.9960 | 0.9960 |
| Low-level ripple (mV) | tt | 67.1 | 65.1 | 64.1 |
| | ss | 61.3 | 59.7 | 58.8 |
| | ff | 61.9 | 59.8 | 58.5 |

The inductor does almost nothing at 16 Gb/s. The internal node's pole lies at 1/(ro C) = 0.67 Trad/s (107 GHz) at tt, so the resonance at twice it sits near 210 GHz, far above the 8 GHz Nyquist frequency. The bandwidth is set by the output pole of the 600 ohm loads. The larger inductor raises the low-level ripple by about 2 mV. No peaking shows in the small-signal response at any corner.
