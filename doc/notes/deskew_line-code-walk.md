# Deskew line: pulses lost on a one-step code walk

## Bench

`benches/deskew_walk/deskew_walk.py` (`make deskew-walk CORNER=ss`) simulates the RX clock path (`spice/rx_clock.spice`: termination, clock receiver, spine and common dividers) and the whole `rx_data_lane` on the schematics. The lane's clock input is the far spine tap, so the clock reaches the fixed delay and the deskew line with the tap's own swing and duty. The clock pad is driven as in the duty bench, by an 8 GHz pulse behind 50 ohm into the termination and a 150 fF pad, with 25 ps edges (10 to 90 %) and the clock channel's high level. The data pad is held low behind 50 ohm, so both slicers resolve every cycle. Each deskew code pin is a PWL source with 15 ps edges behind 1 kohm. Word-clock edges fall every 1 ns from 8 ns on, and the code moves one step 300 ps after each edge.

The bench first runs the duty bench's settle deck at code 64 for 12 ns from zero charge. Every walk starts the duty loop's slow nodes, the receiver's self-bias and the pad from that deck's last window, and settles 8 ns at its own start code before the walk. At ss the tap is high for 61.4 ps with a swing of 0.435 V, and CK is high for 61.6 ps before each walk.

The measurement counts the rising crossings of mid-supply at CK, CKB and the lane divider's 2 GHz output from the first word-clock edge to 1.5 ns after the last step. The tap is counted at the middle of its own swing, and a pulse lost or added there stops the bench. Every gap between two rising edges is rounded to whole input periods, and a gap longer than expected (one period at CK and CKB, four at the divider) counts its excess as lost pulses, a shorter gap its shortfall as added ones. `pulses_lost` and `pulses_added` add up the three nodes. The deskew line's own output is counted as well, only to locate a loss. `ck_high_step_change_ps` is the largest change of the CK high time from one cycle to the next over the walk.

A carry is a step on which more than one code bit changes. For each carry the bench prints the shortest and longest CK high time of the pulses that start in the word after the code pins move, and `ck_high_carry_min_ps` and `ck_high_carry_max_ps` give the range over every carry walked. At ss the lane divider keeps every pulse for CK high times of 32 to 92 ps (`clock_divider-rebuild.md`), and `ck_high_window_margin_ps` is the distance of the carry range from the nearer end of that window. The bench fails when a pulse is lost or added, or when that margin is below 5 ps.

## Cost and span

A whole walk from code 0 to 127 and back is 254 steps, or 263.5 ns with the settling. The bench walks by default across the three upper carries and their neighbours. Each walk is its own run of 15.5 ns, for example 30, 31, 32, 33, 32, 31, 30, so every carry is crossed once upward and once downward. `make deskew-walk WALKS=0:127` runs the whole walk. The default walks cost 333 to 356 CPU s at ss with the settle deck, which takes about 55 s of it.

## Earlier results

These runs drove the lane's clock input from a pulse source with 15 ps edges through 100 ohm and an nfin=8 inverter, not through the RX clock path. Both runs use the default walks 30:33, 62:65 and 94:97, 18 steps in all, 46.5 ns simulated and 180 input periods counted at each corner. The figures come from the schematics, with the duty corrector's 50 kohm filter resistors as committed before these runs.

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

### First look at the cause

The cause was not settled then. A second run of the walk from 62 to 64 and back at ss (`build/walk/diag_base`) saved the code pins, a chain node and the bottom plate of one bit-5 capacitor. It lost 9 pulses and showed the following. This run and the trial below used the bench's own deck with more nodes saved, 13.5 ns each and about 4 minutes of wall time on one core.

- On the step from 63 to 64 the deskew line's output kept toggling, but its high time fell from 58 ps to 51, 34 and 40 ps over three cycles. The duty corrector and the phase splitter turned those narrow pulses into two missing CK pulses.
- On the step from 64 to 63 the deskew line itself lost one pulse about 300 ps after the step, and CK lost one.
- The bit-5 plate, released at 0 V on the step from 63 to 64, was pushed to -0.30 V by the chain node's falling edges and took about 0.3 ns to climb back above ground, so its open switch conducted in reverse on the falling edges only. This is the pumping that `deskew_line-floating-plates.md` describes, and it loads the falling edges more than the rising ones.

A patched copy of the deskew line with 50 kohm and 4 fF on each bit's switch gates (`build/walk/diag_slow`, a trial and not the design) kept every CK pulse on the step from 63 to 64, but still lost two CK pulses on the step from 64 to 63 and slipped the lane divider twice, 7 pulses in all. The fast edge of the plates being set is therefore not the whole cause.

### With the 48-stage line

The deskew line was rebuilt so that it no longer widens duty errors at ss (`deskew_line-duty-gain-at-ss.md`), and a fixed delay now drives its input (`clock_delay-eye-centre-at-ff.md`). The same default walks at ss (`build/clockpath/walk_ss`, schematic, 924 CPU s) lost no pulse at the line's output, CK or CKB. The lane divider still slipped:

| Walk at ss | Deskew line output | CK | CKB | Lane divider |
|---|---|---|---|---|
| 31 to 32 and back | 0 | 0 | 0 | 1 |
| 63 to 64 and back | 0 | 0 | 0 | 6 |
| 95 to 96 and back | 0 | 0 | 0 | 5 |

`pulses_lost` is 12, against 24 before. CK high time ranged from 37.0 to 86.5 ps during the walk, with a largest change of 32.3 ps from one cycle to the next, against 28.1 to 77.8 ps and 45.2 ps before. CK high was 61.45 ps before each walk. The walk was not run at ff again.

## Through the RX clock path

Driven through `rx_clock`, the 48-stage line with binary code bits lost no pulse on the default walks at ss (`build/walkwork/walk_before_ss`, schematic, 341 CPU s). The carry from 63 to 64 still narrowed CK to 43.6 ps, 11.6 ps inside the divider's window. That carry sets the 24 plates of code6 and releases 28 others, 52 plates at once.

## Cause

A carry sets one group of plates and releases another. A set plate's bottom plate falls from its parking level at `vdd` to ground within the switch's gate edge, so its load is added at once and its chain node is pulled down through the capacitor. A released plate starts at ground and is pumped below ground by its node's falling edges for about 0.3 ns (`deskew_line-floating-plates.md`), so its load fades over a few cycles. During the first cycles after a carry each pulse in flight in the line is widened or narrowed by the load change between its rising and its falling edge. The duty corrector passes a change of the line's output high time to CK with a gain of about 2, and its loop moves CK further over the next cycles. On the walks below, the line's output high time moved by up to 14 ps at a carry, and CK by up to 29 ps.

## Fix

The two upper code bits now select three equal segments of 12 plates, with 32 code steps each. Segment 1 is `code5 or code6`, segment 2 is `code6` and segment 3 is `code5 and code6`, so every carry sets or releases at most 12 segment plates and 16 lower-bit plates, 28 in all. The decoder is static CMOS inside the deskew line (a NOR2, a NAND2 and inverters, 36 transistors with the lower bits' buffers). The code bus stays 7 bits wide, and the RTL, the model and the lane are unchanged. Every code bit reaches its switches through two gate stages, so every set of plates switches at the same time.

The plates are interleaved. Every eight nodes hold a pair of plates of each segment, and the lower bits' plates sit between these groups (bit 3 on nodes 8, 9, 40 and 41, bit 4 on 16, 17, 24, 25, 32 and 33, bits 0 to 2 on nodes 1 and 48). Every code bit loads as many odd as even nodes, so the rising and the falling edge keep equal delays. Bit 3 is kept apart from bit 4, because a bit-3 plate beside a bit-4 plate counted more when bit 4 was set and the step from 119 to 120 reached 4.37 ps at ss in a deskew bench run of that layout (schematic, its run folder was not kept).

Each select line reaches its switch gates through a resistor sized by the fins it drives (40 kohm for the 48 fins of a segment, up to 240 kohm for the 8 fins of bits 0 to 2), so a set of plates switches over about two clock periods and its bottom plates move slowly. At ss a segment's gates reach 90 % of the supply 330 ps after the code pin crosses mid-supply, well inside the word clock (`build/walkwork/gate/run`, schematic). With the resistors the line's output high time moved by at most 6 ps at a carry, against 14 ps without them.

## Results

Every run below drives the lane through `rx_clock` at ss on the default walks, from the schematics. Each cell gives the shortest and longest CK high time of the pulses that start in the word after the carry, in ps. The second and third columns are trials that were not kept. The third had bit 3 beside bit 4.

| Carry | Binary bits | Segments, old plate places | Segments, interleaved | Segments, interleaved, gate resistors |
|---|---|---|---|---|
| 31 to 32 | 54.8 to 79.6 | 40.4 to 71.4 | 49.1 to 73.5 | 59.0 to 65.6 |
| 32 to 31 | 50.4 to 64.8 | 44.9 to 77.3 | 46.0 to 71.5 | 47.9 to 66.4 |
| 63 to 64 | 43.6 to 79.0 | 56.3 to 70.4 | 53.4 to 66.9 | 57.5 to 65.2 |
| 64 to 63 | 50.2 to 75.2 | 40.5 to 69.1 | 33.1 to 82.3 | 50.6 to 67.9 |
| 95 to 96 | 51.9 to 75.0 | 36.6 to 69.6 | not run | 55.1 to 66.2 |
| 96 to 95 | 49.2 to 70.3 | 48.2 to 79.3 | not run | 49.2 to 65.4 |
| `pulses_lost`, `pulses_added` | 0, 0 | 0, 0 | 0, 0 on the two walks run | 0, 0 |
| `ck_high_window_margin_ps` | 11.6 | 4.6 | | 15.9 |
| `ck_high_step_change_ps` | 35.4 | 31.1 | | 10.8 |
| CPU time (s) | 341 | 356 | | 363 |
| Run folder (`build/walkwork/`) | `walk_before_ss` | `walk_segments_v1_ss` | `walk_try2_ss` | `walk_after_ss` |

The segments alone, with strong drivers on the switch gates, narrowed some carries more than the binary line did, and interleaving the plates did not help by itself. With the gate resistors the line's own output high time stays within 51.4 to 62.7 ps at every carry, and CK stays at least 15.9 ps inside the divider's window. The whole walk at ss, from 0 to 127 and back with 126 carries (`build/walkwork/walk_whole_ss`, schematic, 1882 CPU s), lost and added no pulse at any node. CK was high for 48.2 to 72.7 ps at the carries, the shortest after the step from 32 to 31 and the longest after the step from 80 to 79, which leaves 16.2 ps to the divider's window. The largest change of CK high time from one cycle to the next was 18.5 ps.

A pad clock high for 58 ps in place of 62.5 ps (`--pad-high 58`) left the tap high for 60.7 ps, because the receiver restores most of the duty. The default walks then gave CK high times of 46.5 to 68.3 ps at the carries, 14.5 ps inside the window, and lost no pulse (`build/walkwork/walk_tap57_ss`, schematic, 345 CPU s).

The deskew bench rows are met at every corner:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Range (ps) | 135.5 | 135.5 | 229.7 | 229.5 | 77.0 | 77.0 |
| Largest step (ps) | 1.81 | 1.60 | 3.26 | 3.22 | 0.99 | 0.93 |
| Smallest step (ps) | 0.43 | 0.79 | | 1.39 | | 0.39 |
| Delay at code 0 (ps) | 279.0 | 278.8 | 384 | 383.5 | 209 | 209.3 |
| CPU time (s) | 401 | 463 | | 449 | | 478 |

The figures after the change come from `signoff sim signoff/coulane.toml deskew` (run folders `build/walkwork/deskew_after_tt`, `_ss` and `_ff`, schematic). Those before come from `build/walkwork/deskew_before_tt` and, at ss and ff, from the sign-off figures in the datasheet, which that tt run reproduces. Both tt runs ran on this machine about 90 minutes apart, so the 15 % of CPU time that the run after the change took more is only an estimate of what the decoder and its resistors cost.
