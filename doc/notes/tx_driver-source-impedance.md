# TX driver source impedance

The driver's pull-up is an slvt source follower of nfin=520, sized for the high level at the RX pad at ss. Its source impedance is about 1/gm of the follower, 20.5 ohm at tt, 28.7 ohm at ss and 14.8 ohm at ff (tx bench, clean-clone sign-off run of 2381fd8, schematic). The plan asks for 28 to 45 ohm, so tt and ff are below the range. The driver was not changed. This note gives what the low impedance costs in the model's eye, which is a few mV at ff and nothing at tt.

## Method

The model's rising and falling step responses (`model/params/{tt,ss,ff}.txt`) come from the transistor driver through the channel, so the reflections of the real source are already in them. The source reflection coefficient is Gamma_S = (Zs - 50 ohm) / (Zs + 50 ohm), and the far-end response varies with it as

H(f) proportional to (1 - Gamma_S) / (1 - Gamma_S Gamma_in(f)),

where Gamma_in is the reflection looking into the channel from the driver. `tools/plan_costs.py driver` computes H for a resistive source from the channel's own fit (the ladder and delay line of the package channel, pads of 150 fF with cap_scale, every line driven through the same source and ended in 50 ohm with res_scale). It re-sources each step by the ratio H_new(f) / H_old(f), scaled to 1 at DC, so that the settled high level stays and only the shape changes. This is the exact form of scaling Gamma_S through the channel.

A lone one is the rising step plus the falling step one UI later. The echo is the change of that response against a matched 50 ohm source at the cursor three UI after the main one, the one nearest the channel's round trip of 184.5 ps. The eye height is the peak-distortion height of the response at its best phase, from the steps alone (no crosstalk, offset or DAC), so only its differences matter here.

## Figures

`tools/plan_costs.py driver --source tt=20.5 --source ss=28.7 --source ff=14.8` (model, estimate):

| Corner | Source (ohm) | Gamma_S | Echo at the round trip, own / 28 / 45 ohm (mV) | Eye height, own / 28 / 45 ohm (mV) | Own source against 28 to 45 ohm (mV of eye) |
|---|---|---|---|---|---|
| tt | 20.5 | -0.42 | 1.70 / 1.39 / 0.33 | 200.4 / 199.0 / 196.3 | 1.5 to 4.1 taller |
| ss | 28.7 | -0.27 | -0.08 / -0.11 / 0.06 | 176.1 / 176.5 / 169.0 | in range |
| ff | 14.8 | -0.54 | 6.79 / 4.01 / 0.82 | 211.6 / 215.7 / 219.6 | 4.0 to 8.0 lower |

The echo at the round trip is at most 6.8 mV, at ff, within the plan's 10 mV for reflections. A higher source also slows the edge through the TX pad and lengthens the slow rise that the trace's resistance gives through the source divider. At tt that outweighs the echo, so the eye is taller with 20.5 ohm than with a source in the plan's range. At ff the echo dominates and the low source costs 4.0 to 8.0 mV of a 192 mV model eye. At ss, where the eye limit binds, the source is already in range.

The low-state source of the pull-down (nfin=200) was not measured at these corners, so the falling step is re-sourced with the high-state figure as well.

## Cost of a source in range

A series resistor of 13.2 to 16.3 ohm would bring all three corners into 28 to 45 ohm, but at ss it would lower the RX high level by the divider ratio (28.7 + 8.6 + 57.5) / (41.9 + 8.6 + 57.5), from 261 mV to 229 mV with 13.2 ohm, below the plan's 260 mV. Winning that back would take a follower well beyond its 520 fins (on this kit a follower into 50 ohm at ss gives 0.21 V with nfin=200 and 0.28 V with nfin=400), which loads the up pre-driver and raises its switching energy by about the same share, while the DC current, set by the RX level, stays the same.

## Status

Not done, and not worth doing for the eye. The driver keeps its plan row with the figures above.
