# Slicer resolve time

The slicer integrates and regenerates while CK is high, and CK low resets its core. The output stage and its keepers hold q through the reset, and the deserialiser takes q on a later clock edge. The plan asks that the slicer resolve 2 mV in 30 ps. It resolves 2 mV in 63.5 ps at ss, 43.8 ps at tt and 32.0 ps at ff, so the figure is missed at every corner. The slicer was not changed. This note gives what the slower decision costs, which is nothing measurable at the eye the lane has.

## Regeneration

The resolve sweep (`benches/strongarm_slicer/resolve_sweep.py --corner C --dir build/planfig/slicer_C`, schematic, one ngspice run per corner) uses the slicer bench's fixture: the reference DAC at code 37, the input behind 25 ohm and a 150 fF pad, and CK from an inverter with 12 ps edges. Unlike the slicer bench, q carries two `cmos_latch` inputs, as on the odd slicer, and one of them is the even retime latch clocked as in the deserialiser. Every measured decision follows a 20 mV decision of the other sign, so q must change. The first section holds CK high for 150 ps, so that even 0.1 mV finishes before the reset. The fit is

t = t0 + tau ln(V1 / |dV - Vos|), with V1 = 1 mV,

over the overdrives dV of 0.1 to 5 mV of both signs (`tools/plan_costs.py slicer`). Here t0 is the clock to q at 1 mV and Vos is the slicer's own offset in that rhythm.

| Corner | tau (ps) | t0 (ps) | Vos (mV) | Fit rms (ps) | 2 mV, fit (ps) | 2 mV, +/- (ps) | 20 mV, +/- (ps) |
|---|---|---|---|---|---|---|---|
| tt | 2.94 | 45.8 | -0.07 | 0.77 | 43.8 | 43.3 / 44.3 | 36.2 / 36.4 |
| ss | 5.45 | 67.3 | -0.09 | 0.32 | 63.5 | 63.2 / 63.8 | 51.8 / 51.9 |
| ff | 2.36 | 33.6 | -0.08 | 1.07 | 32.0 | 31.4 / 32.6 | 26.5 / 26.8 |

The 20 mV decisions are faster than the log law predicts, because the integration phase sets most of their delay. They are left out of the fit.

The slicer bench gave 60.4 ps for 2 mV at ss, 3 ps less than this sweep, because it loaded q with one inverter of nfin=2/2. The deserialiser puts one slvt nfin=4/4 latch input on the even q and two on the odd q. The bench now carries the sweep's load, and its figures moved as follows (`tools/sim.py benches/strongarm_slicer/strongarm_slicer_tb.spice --corner C`, runs `build/planfig/bench_old_C` and `build/planfig/bench_C`, schematic).

| Corner | 2 mV clock to q, old / new load (ps) | 20 mV clock to q, old / new load (ps) | Slicer power, old / new load (uW) | Errors |
|---|---|---|---|---|
| tt | 41.5 / 44.1 | 34.2 / 36.4 | 39.2 / 40.7 | 0 of 18 |
| ss | 60.4 / 63.5 | 49.0 / 51.9 | 34.9 / 36.1 | 0 of 18 |
| ff | 30.3 / 32.4 | 25.1 / 26.8 | 45.8 / 47.7 | 0 of 18 |

Since the deserialiser's split stages became C2MOS flops, the odd q drives two flop inputs of slvt nfin=2/2, and the even q still drives the retime latch alone. The sweep and the bench now load q with the retime latch and one open flop input, which is more than either q carries. At ss the sweep then gave tau 5.44 ps, t0 66.8 ps and 2 mV in 63.0 ps, and the decision had at least 67.3 ps, in which it resolves 0.86 mV (run `build/deser/resolve_ss`, schematic). The bench's 2 mV clock to q became 43.6, 62.9 and 32.0 ps at tt, ss and ff, with no error in 18 decisions (runs `build/deser/slicer_new_C`). The tables in this note keep the figures with the two latch inputs.

## Time the decision has

The deserialiser does not set the limit. The even q goes to a retime latch that is open while CK is low and closes at the next CK rise, one period (125 ps) after the even slicer's edge. The odd q goes to two latches that close on the lane divider's edges. These follow a CK rise by the divider's clock to out (49, 68 and 33 ps at tt, ss and ff in the clock divider bench), so they close 111, 130 and 95 ps after the odd slicer's edge.

The limit is the slicer's own reset, 62.5 ps after its edge at the duty loop's target (the lane at ss reached 57.7 ps). The reset is not a hard wall. At ss q still crossed vdd/2 up to 16.6 ps (rising) and 24.5 ps (falling) after CK fell and was taken right. A decision whose free-running time, from the 150 ps section, exceeds the high time by more than about 15 to 18 ps is lost, and q keeps its old value. The sweep shows this with CK high at 62.5 ps and 57.5 ps at the source (about 61.5 ps and 56.5 ps at the slicer pins), and in probes of 50 to 30 ps.

| Corner | CK high at the pins (ps) | Latest clock to q still taken, q rising / falling (ps) | Decision has at least (ps) | Overdrive resolved in it, fit (mV) |
|---|---|---|---|---|
| tt | 61.6 / 56.6 | 48.9 / 59.2 | 48.9 | 0.33 |
| ss | 61.3 / 56.3 | 75.8 / 68.3 | 68.3 | 0.80 |
| ff | 61.8 / 56.8 | 35.0 / 38.6 | 35.0 | 0.50 |

The figures are lower bounds. Each is the latest clock to q that the retime latch took right in the two lane sections, for the slower direction. At tt and ff no decision of the lane sections was lost to time. Their wrong decisions at 0.05 to 0.2 mV lie on the far side of the slicer's offset in that rhythm (-0.19 mV at tt and -0.42 mV at ff from the lane section's fit), where the slicer decides cleanly the other way. At ss with CK high for 56.3 ps, a -0.5 mV decision was lost to time while -1 mV was taken in 68.3 ps. With CK high for 48.8 ps, 2 mV was taken and 1 mV lost. The overdrive in the last column is the effective one, from the lane section's own fit (tau 2.92, 5.33 and 2.21 ps, t0 45.7, 67.1 and 33.4 ps at tt, ss and ff).

## Metastable decisions

A decision is counted as metastable when the input lies within the resolved overdrive r of the threshold. Each sample is placed at the inner edge of the model's eye at the slicer less a residual offset of 3 mV after trim, which bounds the chance from above, and Gaussian input noise of sigma rms is added:

P = Q((h/2 - 3 mV - r) / sigma) - Q((h/2 - 3 mV + r) / sigma).

The eye heights h are the model bench's at lane 7 (180.6, 157.3 and 192.4 mV at tt, ss and ff). The noise is an assumption of 1 mV rms. The termination's noise on the input node gives its kT/C, about 0.17 mV at 125 C on 180 fF, and the slicer's own noise is not simulated, because ngspice's devices are silent in transient. The table also gives 5 mV rms.

| Corner | h/2 - 3 mV (mV) | r (mV) | log10 P, 1 mV rms | log10 P, 5 mV rms | log10 of metastable decisions a second, 5 mV rms |
|---|---|---|---|---|---|
| tt | 87.3 | 0.33 | -1645 | -67.4 | -57.2 |
| ss | 75.7 | 0.80 | -1219 | -50.2 | -40.0 |
| ff | 93.2 | 0.50 | -1868 | -76.3 | -66.1 |

Every chance is far below 1e-12 per decision, at 16e9 decisions a second for each lane. These are estimates from the model's eye and the stated noise, with r from the schematic sweep. They say nothing about the lane's error rate, which the eye's opening sets.

`tools/plan_costs.py slicer --run tt=build/planfig/slicer_tt --run ss=build/planfig/slicer_ss --run ff=build/planfig/slicer_ff --eye tt=180.6 --eye ss=157.3 --eye ff=192.4 --noise-mv 1 --offset-mv 3` prints every figure of this note (and `--noise-mv 5` the last two columns).

## Status

Not done. Meeting 30 ps would take a regeneration time constant near half of today's at ss, and no circuit change was tried. The slicer keeps its plan row with the figures above.
