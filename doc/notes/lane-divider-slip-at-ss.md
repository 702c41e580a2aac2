# Lane: lane divider loses pulses at ss

## Symptom

In the clean-clone sign-off run of commit 2381fd8 the lane bench at ss trained on the model to deskew code 23 and references 39 and 40, and started both runs from 62 settled nodes of the RX clock path (settle deck at 61.66 ps, drifting 0.01 ps). Run 1, with aggressor edges aligned to the victim's, compared 512 bits with no error. Run 0, with aggressor edges half a UI from the victim's, gave 189 errors in 420 bits at a lag of 4, where run 1 found its bytes at a lag of 19.

The RX 2 GHz clock of run 0, which the deserialiser's lane divider makes from CK, had 55 rising edges where run 1 had 70. Its intervals ran from 492 ps to 1871 ps, with gaps at 2.56, 4.43, 5.56, 8.31 ns and on through the run, so the divider swallowed CK pulses again and again, and the bytes were sampled at the wrong times. CK at the slicer pins kept running in both runs, with periods of 119.9 to 130.5 ps in run 0 and 122.9 to 127.1 ps in run 1 after 2 ns (schematic, run folders `build/signoff/coulane/spec/lane/ss/run0` and `run1` of that sign-off run).

## Cause

Not found yet. The two runs differ only in the aggressors' phase and the PRBS seeds. The aggressors beside the clock trace move CK's period by up to 5 ps in run 0, and the clock divider's clock-to-out at ss (68 ps rising, 87 ps falling in its own bench) leaves the lane divider little margin inside the 8 GHz period, so jitter on CK is the first suspect. The deserialiser's own bench and the duty bench do not drive the clock trace's aggressors.

## Fix

Not done. The next step is the lane divider's timing at ss with CK's period moving by 5 ps, on the deserialiser's bench.
