# Latency over the TX divider phases

## Failure

The model bench measured a worst latency of 5.303 word clocks at tt and 5.329 at ss against the limit of 5, at TX divider phases 1 to 3 (alignment offsets 2 to 7). The best phase gave 4.428 at tt, and the latencies spread over 0.875 word clocks.

## Cause

The latency of each phase steps up by 0.125 word clocks from phase 4 to phase 3 (in the order 4, 5, 6, 7, 0, 1, 2, 3) and drops by 0.875 from phase 3 to phase 4. One word clock is the step of the RX word clock, on whose edges every word leaves, and the phase of that clock against the TX's is set by the divider start phases. The spread therefore belongs to the interface and no choice of offset removes it. The worst phase stays within the limit only where the fastest phase is within 4.125.

The measurement was checked and kept. It runs from the TX word clock edge at which the TX flops sample `user_valid` and `user_ready` high to the RX word clock edge at which `user_valid` is first seen high with the word, as `doc/model.md` states. Both ends are the edges at which the word crosses an interface, so one register between the two would count one word clock.

Two registers held every word back without doing any work:

- The TX registered the word on the word clock and the gearbox took its low byte on the 2 GHz edge in the middle of the word, 500 ps later.
- The RX FIFO registered the 32-bit window on the 2 GHz edge in the middle of the word, and the output register took the aligned word 500 ps later. A word whose last byte was read on a word clock edge waited a whole word clock for the next middle edge, so the RX cost half a word clock on average.

Each register kept its clock domain crossing off a coincident edge. The 2 GHz clock and the word clock of each half come from one divider with coinciding rising edges, so a same-edge path between them is an ordinary path of one word clock.

## Fix

The TX control now chooses the word combinationally, and the gearbox takes the low byte on the 2 GHz edge that coincides with the word clock edge and the high byte from the middle edge. The RX window is now the byte being read and the three before it, taken by the word clock on its own edge.

Each change saves one word clock at four of the eight phases and nothing at the others, and so lowers the worst by half a word clock. The results below come from the model with the real logic, from direct runs of the Verilator binary of `benches/model/model_tb.sv` on the committed `model/params/tt.txt` and `ss.txt` with the model bench's slicer offset draw (seed 2026), all sixteen alignment cases of `benches/model/model.py` at each corner. Each case delivers 125 to 127 words after bring-up, none wrong or lost. The ss figures before the change come from the model bench's own run at ss on the same parameters.

| Logic | tt worst | tt best | ss worst | ss best |
|---|---|---|---|---|
| Before | 5.303 | 4.428 | 5.329 | 4.454 |
| Gearbox on the word edge | 4.803 | 3.928 | 4.829 | 3.954 |
| Gearbox and RX window on the word edge | 4.303 | 3.428 | 4.329 | 3.454 |

The worst phase is now phase 3 at both corners, and the spread is still 0.875 word clocks.

The logic bench passes all 37 cases on the changed logic at tt, and its largest word latency is 4928 ps, in the r1_shift cases with 8 to 15 UI of added flight time and the s5 cases with spread lane lags.
