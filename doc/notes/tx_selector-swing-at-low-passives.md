# Selector swing with low passives at ss

## Symptom

At the crossed corner ss_passives_low (ss transistors, 0.665 V, 125 C, resistors and capacitors -15 %, inductor -10 %) the selector bench gave an output swing of 368 mV, against 424 mV at ss and the 0.4 V that the pre-driver and a CML latch on ASAP7 need (schematic, `benches/tx_selector/tx_selector_tran.spice`, run folders `build/crossings/ss_passives_low/tx_selector_tran` and `build/crossings/ss/tx_selector_tran`). The selector decided every bit and its eye stayed at 0.9999 UI. In the TX bench at the same crossing the selector eye into the pre-driver was 0.995 UI and the distortion at the driver output 0.35 ps (`build/crossings/ss_passives_low/tx`).

## Cause

The selector has no tail source. Its branch current is set by the 600 ohm load in series with the data and clock transistors, both in triode, and at ss those transistors take most of the headroom. At ss the load is 690 ohm. At ss_passives_low it is 510 ohm, 26 % less, while the selector's supply power rose only from 0.49 to 0.57 mW (16 %), so the swing fell by about 14 % and the low level rose from 217 to 276 mV.

## Fix

Not done. The crossing takes the swing below the plan's budget while the TX path still carries the data cleanly, so the margin it costs at the slicer can only be read from a lane run at this crossing, which was not made. The selector of commit 890836f, whose clock coupling capacitors are driven from local inverters, gave 375 mV at ss_passives_low and 431 mV at ss (`build/crossings/at_890836f`).
