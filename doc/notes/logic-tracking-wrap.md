# Logic: deskew range clipped in a tracking slot

On the ff to ss ramp the eye moves against CK by about 237 ps, nearly four UI (`doc/notes/model-clock-delay-folded.md`), while the deskew line covers 74.8 ps at ff and 228.4 ps at ss (extraction runs `build/tracking/ff/extract` and `build/tracking/model_ss/extract`, schematic). A tracking slot whose error-free range touched code 0 or code 127 ended in FAIL, because the logic made no FIFO restart and no change of eye in ACTIVE.

A slot now wraps. The lane scans on, one step per word clock, to the neighbouring copy of the eye and centres there, as in training. The slot then restarts every FIFO, aligns the words and lanes again with the framing word and a marker, and checks PRBS7 before it asks for data. The TX holds `user_ready` low for the whole slot, so no accepted word is lost. The deskew code still moves one step per word clock, which the existing assertion and the testbench's jump count check. The WRAPS register counts the slots that wrapped.

Two faults in the testbenches had hidden the problem. The model testbench wrote the tracking interval while the RX word clock domain was still in reset, so the ramp case ran without any slot, and the ramp started at time 0, so the logic trained on parameters that were already moving. The testbench now writes the interval eight word clocks after reset, the ramp starts at 10 us, after bring-up at ff, and the testbench fails a run that reaches ACTIVE after the ramp has started or ends before it has finished.

On the logic bench at tt (run `build/tracking/logic_final`, model), the cases r12_tracking_wrap_later and r12_tracking_wrap_earlier each took 3 wrapping slots and delivered 11,114 words with none wrong. On the model's ff to ss ramp (run `build/tracking/model_ss`, model, with an ff file whose RX clock delay was moved 37 ps later so that bring-up at ff succeeds), 6 of 52 slots wrapped, no word was wrong or lost, and the worst latency was 4.079 word clocks.
