# Lane bench: duty loop started from zero charge at ss

## Symptom

In the clean-clone sign-off run of commit d79b750 the lane bench at ss trained on the model to deskew code 80 and then asked the duty bench's settle deck for the loop's settled nodes. The deck ended at 12 ns with CK high at 62.3 ps, well inside 62.5 +/- 3 ps, but its high time still drifted by 0.52 ps a window, so `settled_state()` raised and the lane started both runs with the loop at zero charge. CK at the slicers then ran only one whole cycle before the first compared bit at 2.87 ns, where the bench wants four for its CK high time, and the bench counted both runs as not received. The eye at the slicer input needs no clock and was measured (159.9 mV, 0.753 UI).

## Cause

Two choices in the lane bench add up. It treats any settle that fails the duty bench's drift check as no settle at all, although the nodes it ends with are close to settled. It also takes the CK high time inside the same step that receives the bytes, so a clock that starts late costs the run's bit comparison as well as the CK figure.

## Fix

Not done yet. The lane bench should start from the settle deck's last nodes whenever its CK high time is inside the row's tolerance, report the drift, and measure CK apart from the bytes, so a late clock fails only the CK row. The settle deck at ss could also run longer than 12 ns, because the loop's last 0.5 ps takes up to 5.6 ns there.
