# Deskew line: pulses lost on a one-step code walk

## Bench

`benches/deskew_walk/deskew_walk.py` (`make deskew-walk CORNER=ss`) simulates the whole `rx_data_lane` on the schematics: the deskew line, the duty corrector, the phase splitter, both slicers with their reference DACs at code 37, and the deserialiser with its lane divider. The data pad is held low behind 50 ohm, so both slicers resolve every cycle. An 8 GHz pulse source with 15 ps edges drives the lane's clock input through 100 ohm and an nfin=8 inverter, as the deskew line's own bench does. Each deskew code pin is a PWL source with 15 ps edges behind 1 kohm. Word-clock edges fall every 1 ns from 8 ns on, and the code moves one step 300 ps after each edge. The duty loop's slow nodes start near their settled values, and the first 8 ns at the start code settle the loop (CK high 58.3 to 61.0 ps before the walk at ss, 61.6 ps at ff).

The measurement counts the rising crossings of mid-supply at CK, CKB and the lane divider's 2 GHz output from the first word-clock edge to 1.5 ns after the last step. Every gap between two rising edges is rounded to whole input periods, and a gap longer than expected (one period at CK and CKB, four at the divider) counts its excess as lost pulses, a shorter gap its shortfall as added ones. `pulses_lost` and `pulses_added` add up the three nodes. The deskew line's own output is counted as well, only to locate a loss. `ck_high_step_change_ps` is the largest change of the CK high time from one cycle to the next over the walk.

## Cost and span

A whole walk from code 0 to 127 and back is 254 steps, or 263.5 ns with the settling. The carry walks below cost 14.7 CPU seconds a nanosecond at ss and 18.6 at ff on the loaded machine, so a whole walk would take about 65 CPU minutes at ss and 82 at ff. The bench therefore walks by default across the three upper code-bit carries and their neighbours. Each walk is its own run of 15.5 ns, for example 30, 31, 32, 33, 32, 31, 30, so every carry is crossed once upward and once downward. `make deskew-walk WALKS=0:127` runs the whole walk.

## Results

Both runs use the default walks 30:33, 62:65 and 94:97, 18 steps in all, 46.5 ns simulated and 180 input periods counted at each corner. The figures come from the schematics, with the duty corrector's 50 kohm filter resistors as committed before these runs.

| Figure | ss (`build/walk/ss`) | ff (`build/walk/ff`) |
|---|---|---|
| `pulses_lost` (CK, CKB and divider) | 24 | 0 |
| `pulses_added` | 0 | 0 |
| `steps_walked` | 18 | 18 |
| `ck_high_step_change_ps` | 45.2 | 5.9 |
| Shortest CK high time (ps) | 28.1 | 59.4 |
| Longest CK high time (ps) | 77.8 | 67.0 |
| CPU time (s) | 682 | 865 |

At ff every node kept every pulse. At ss every carry lost pulses in both directions, and nothing else did:

| Walk at ss | Deskew line output | CK | CKB | Lane divider |
|---|---|---|---|---|
| 31 to 32 and back | 0 | 0 | 0 | 2 |
| 63 to 64 and back | 1 | 4 | 4 | 5 |
| 95 to 96 and back | 2 | 2 | 2 | 5 |

On the carry from 31 to 32 no CK pulse was lost, but CK's high time fell to 34 ps on the way up and to 28 ps on the way down, and the lane divider missed each of those narrow pulses, so it slipped by one period twice. On the 63 to 64 carry CK lost two pulses in a row in each direction. An earlier run of the same 62:65 walk at ss (`build/walk/trial_ss`, 264 CPU s) gave the same counts.

## Cause

The cause is not settled. A second run of the walk from 62 to 64 and back at ss (`build/walk/diag_base`) saved the code pins, a chain node and the bottom plate of one bit-5 capacitor. It lost 9 pulses and showed the following. This run and the trial below used the bench's own deck with more nodes saved, 13.5 ns each and about 4 minutes of wall time on one core.

- On the step from 63 to 64 the deskew line's output kept toggling, but its high time fell from 58 ps to 51, 34 and 40 ps over three cycles. The duty corrector and the phase splitter turned those narrow pulses into two missing CK pulses.
- On the step from 64 to 63 the deskew line itself lost one pulse about 300 ps after the step, and CK lost one.
- The bit-5 plate, released at 0 V on the step from 63 to 64, was pushed to -0.30 V by the chain node's falling edges and took about 0.3 ns to climb back above ground, so its open switch conducted in reverse on the falling edges only. This is the pumping that `deskew_line-floating-plates.md` describes, and it loads the falling edges more than the rising ones.

A patched copy of the deskew line with 50 kohm and 4 fF on each bit's switch gates (`build/walk/diag_slow`, a trial and not the design) kept every CK pulse on the step from 63 to 64, but still lost two CK pulses on the step from 64 to 63 and slipped the lane divider twice, 7 pulses in all. The fast edge of the plates being set is therefore not the whole cause.

## With the 48-stage line

The deskew line was rebuilt so that it no longer widens duty errors at ss (`deskew_line-duty-gain-at-ss.md`), and a fixed delay now drives its input (`clock_delay-eye-centre-at-ff.md`). The same default walks at ss (`build/clockpath/walk_ss`, schematic, 924 CPU s) lost no pulse at the line's output, CK or CKB. The lane divider still slipped:

| Walk at ss | Deskew line output | CK | CKB | Lane divider |
|---|---|---|---|---|
| 31 to 32 and back | 0 | 0 | 0 | 1 |
| 63 to 64 and back | 0 | 0 | 0 | 6 |
| 95 to 96 and back | 0 | 0 | 0 | 5 |

`pulses_lost` is 12, against 24 before. CK high time ranged from 37.0 to 86.5 ps during the walk, with a largest change of 32.3 ps from one cycle to the next, against 28.1 to 77.8 ps and 45.2 ps before. CK high was 61.45 ps before each walk. The walk was not run at ff again.

## Fix

Not done. A one-step walk does not protect the lane divider, because a single step across a carry still narrows CK high to about 37 ps at ss and the divider misses such pulses. The deskew line needs a load switching scheme whose transient after a carry keeps every node's high and low times within what the duty corrector and the lane divider pass at ss, and this walk must then show no lost pulse at ss.
