# RX clock duty at the slow corner

## Symptom

At ss the lane bench's eye at the slicer input is open (160 mV and 0.75 UI, centred 27 ps into the UI), and the deskew puts the rising edge of CK on that centre. Yet the received bytes match the sent PRBS at no lag, and the lane's deserialiser gives only about half of the expected byte clocks.

## Cause

At the slicers CK is high for only 39 ps of its 125 ps period at ss, against 62.5 ps. The odd slicer decides on the falling edge of CK, so it samples 23 ps early, at the edge of the eye, and the lane's divide-by-2 in the deserialiser misses some of the narrow pulses. The duty error builds up along the RX clock path: the clock receiver's buffer and spine driver (-13 ps at the far spine tap at ss, from its block bench), the deskew line (up to 9.9 ps between rising and falling delay at some codes) and the phase splitter (-3.9 ps). Each stage's rise and fall were balanced at tt, and the balance moves with the corner.

## Fix

Not done yet. The RX clock path needs its duty held at every corner, for example by a duty-cycle corrector after the deskew line or a receiver whose last stages are balanced at ss, and the lane bench at ss must then carry the PRBS without error. Until then the row that holds PRBS at every corner stays on the pending list with this figure.
