# Lane bench CPU cost

## Where the time goes

The lane deck holds 1326 BSIM-CMG transistors, 565 resistors, 1284 capacitors and 304 inductors on 1194 nodes, which ngspice solves as 4246 equations once the transistors' internal nodes are added. The blocks split as follows (the generated deck of commit 5be025c, flattened).

| Block | Transistors | Nodes |
|---|---|---|
| tx_clocking (clock buffer, three dividers) | 254 | 92 |
| tx_data_lane (serialiser, selector, pre-driver, driver) | 218 | 125 |
| tx_clock_lane | 16 | 15 |
| package_channel, two of them | 0 | 492 |
| rx_clock (receiver, spine, three common dividers) | 230 | 93 |
| rx_data_lane (deskew line, splitter, two slicers, two DACs, deserialiser) | 608 | 361 |

The deserialiser alone holds 380 transistors and the five clock dividers 370. The two channels are linear and add most of the nodes but little of the time.

ngspice spends 86 % of a lane run in the device load, that is in evaluating the transistors once per Newton iteration. On the tt run `base` (12.56 ns, 2 ps step limit, PWL and pulse sources) the run took 623 CPU s for 9101 time points, 254 of them rejected, and 32667 iterations. Load took 565 s, factoring 44 s and solving 14 s. The cost of a run is therefore the count of iterations, which is the count of time points times about 3.6.

Three things set the count of time points:

1. The 2 ps step limit, which alone needs 6280 points for 12.56 ns.
2. Breakpoints. A PWL or pulse voltage source sets a breakpoint at every corner, and after each ngspice cuts the next step to a tenth and the order to one. The clock, eight data inputs and four PRBS aggressors set about 66 breakpoints a nanosecond. Written as B-sources the same deck needed 6815 points instead of 9101 (`bsrcA`).
3. Newton iterations per point, which `reltol` sets.

The bench's structure added its own cost. A run of 42 words compared 256 bits in 377 bit times: the reset took 1.06 ns, six start-up words 3 ns, and the tail after the compared bits 3.5 ns. The comparison searched 56 lags, while the received bits lag the sent ones by 22 at tt. The calibration run (14 words and a 2 ns tail, 153 bit times) came on top of the four runs, so the bench simulated 1661 bit times for 1024 compared bits. The per-run figure that the bench printed as `cpu_s` was the wall time of the run.

A start-up of six words is not needed. On the run `base` every received bit from the first word after reset matches the sent PRBS, the 48-bit eye at the slicer input from the first word on is as open as later ones, the references are preset, and CK at the slicers reaches a 60 to 62 ps high time and its settled phase within 1 ps by 2.75 ns.

## Changes

The bench now simulates 1299 bit times for 1024 compared bits, against 1661 before.

| Change | Effect |
|---|---|
| Two start-up words instead of six | 2 ns less a run |
| The run ends one word after the last lag that the comparison searches (40 lags instead of 56) | 0.5 ns less a run, and exactly 8 compared bits a word |
| Two runs of 64 words (one for each aggressor phase) instead of four of 32 | two start-ups and tails fewer |
| Calibration with two start-up words and a 1 ns tail | 2.5 ns less |
| `save` of the 19 vectors that the bench reads back | less memory, no change in any figure |
| Data, reset and aggressor sources as B-sources, which set no breakpoints | fewer time points (see below) |
| `.options reltol=3e-3` | 9 % fewer iterations, no change in eye or crossings |
| Step limit 1.5 ps instead of 2 ps | 20 % more iterations, and the crossings within 0.5 ps of a 1 ps limit |

The clock source stays a pulse voltage source. As a B-source its corners fall anywhere inside a step, and the crossings at the slicers then spread by up to 1.1 ps against a 1 ps limit, where the pulse source keeps them within 0.46 ps at the same step.

A B-source's `pwl` carries the slope of its last segment on past its last point, so the bench ends every one with a flat point at 1 s. Without it the data and reset sources ran away after their last edge (`tests/test_lane_sources.py` checks this).

The bench prints `cpu_s` (user and system CPU of every process it waited for, from `getrusage`), `bits_simulated` (every lane deck's simulated time in UI, the calibration run included), `bits_compared`, `cpu_s_per_compared_bit` and `codes_cpu_s` (the calibration and the deskew step deck). `make bench` runs it at tt. The codes come from `choose_codes()`, which returns the three codes and the victim's edge timing for the aggressors, so the model's training can take its place.

## Accuracy

Every change of a setting was run on the same 12.56 ns tt deck, the bench's own deck with 20 words, codes 37, 37 and 64, aggressors half a UI from the victim and six start-up words (tree of commit 5be025c), and compared with the same deck at a 1 ps step limit with the original sources (`ref1pA`, 903 CPU s, 15130 time points). The eye is measured at the slicer input over the same bits, and the crossings of CK at the slicers at VDD/2 are compared one for one over the 68 clock periods after the start-up.

The iteration count is the cost that the machine's load does not change. CPU seconds per iteration ranged from 16 to 20 ms between these runs because other simulations shared the cores.

| Run | Step limit | Sources | reltol | Iterations | CPU s | Eye height | Eye width | CK crossings, mean and largest shift |
|---|---|---|---|---|---|---|---|---|
| `ref1pA` | 1 ps | PWL and pulse | 1e-3 | 46846 | 903 | 182.16 mV | 0.7729 UI | reference |
| `base` | 2 ps | PWL and pulse | 1e-3 | 32667 | 623 | -0.35 % | -0.58 % | +0.87 ps, 1.01 ps |
| `bsrcA` | 2 ps | all B | 1e-3 | 26510 | 499 | -0.37 % | -0.07 % | +1.16 ps, 1.72 ps |
| `bsrc_rtA` | 2 ps | all B | 3e-3 | 24218 | 475 | -0.32 % | -0.12 % | +1.16 ps, 1.69 ps |
| `bclk2_rtA` | 2 ps | pulse clock, B others | 3e-3 | 27364 | 437 | -0.40 % | -0.48 % | +1.01 ps, 1.04 ps |
| `b15_rtA` | 1.5 ps | all B | 3e-3 | 28691 | 561 | -0.15 % | 0.00 % | +0.52 ps, 1.11 ps |
| `bclk15_rtA` | 1.5 ps | pulse clock, B others | 3e-3 | 32528 | 637 | -0.14 % | -0.01 % | +0.43 ps, 0.46 ps |

`base` ran on the tree just before commit 5be025c, whose slicer enable switch had 16 fins instead of 32, and is compared with `ref1p`, the same deck at 1 ps on that tree (182.16 mV, 0.7728 UI). Every other run is on commit 5be025c.

The 2 ps step limit that the bench used before moves the slicer clock crossings by 0.87 ps against 1 ps on this tree, so it does not meet the 0.5 ps rule. The data crossings at the slicer input move by 0.26 ps with it, so CK against the data moves by about 0.6 ps. Only `bclk15_rtA` meets both rules, and it is the bench's setting now. Its crossings at the slicer input move by 0.13 ps and at the TX pad by 0.09 ps. At 1.5 ps the deck needs as many iterations a nanosecond as the old 2 ps deck did, so the saving comes from the bench's structure.

## Result

The whole bench at tt (`final_tt`, tree of commit 3be33ac whose circuit is that of 5be025c, without the duty loop that was not yet committed) ran the calibration, the deskew step deck and two runs of 64 words side by side, on a machine that ran other simulations at a load near 10 on 8 cores.

| Figure | Value |
|---|---|
| Bits compared | 1024, 0 errors |
| Bit times simulated | 1299 |
| CPU seconds, every ngspice process | 3831 |
| CPU seconds per compared bit | 3.74 |
| Eye at the slicer input, worst run | 175.4 mV, 0.720 UI |
| Energy per bit | 0.244 pJ |

The figure misses the target of 2.0 CPU seconds per compared bit. Under the same load the old bench would have taken about 5240 CPU s (105.6 ns of deck at the 49.6 CPU s a nanosecond of `base`), or 5.1 s a compared bit, so the new bench costs 0.73 of the old. Applied to the 3.3 s a compared bit that the old bench took on a lighter load, that is about 2.4 s.

Two steps remain. When the codes come from the logic on the model, the calibration run goes, which removes 113 of the 1299 bit times. The other is the step limit: at 2 ps (`bclk2_rtA`) the deck needs 16 % fewer iterations than at 1.5 ps, but its crossings move by 1.0 ps against a 1 ps limit.

## Third attempt

### Where the time went

The bench at tt cost 5021 CPU s for 1024 compared bits (4.90 s a bit) in the clean-clone sign-off run of commit d79b750, against a target of 2.0 s a bit with the start-up included and an aim of 1.2. The bench's own run `build/lanebench/base_tt` (schematic, tree of commit 5e4e559, 3 ngspice runs at a time on a machine at a load near 4) gave 4924 CPU s, split by deck as below. Each figure is the user and system CPU of that deck's processes. Its logic build failed on a file committed during the run, so its codes came from the model's own eye, and the logic's build and training are taken from `build/lanebench/a3_tt`.

| Deck | Simulated | CPU s |
|---|---|---|
| Extraction: duty settle deck at code 0 | 12 ns | 174 |
| Extraction: step deck | 7.06 ns | 314 |
| Extraction: deskew table deck | 39 codes of 1 ns | 189 |
| Extraction: reference DAC levels | | 19 |
| Extraction: slicer offset decks, four seeds | | 53 |
| Extraction: TX selector deck | | 20 |
| Model: fixed-code build and runs | | 57 |
| Model: logic build and training (`a3_tt`) | | 89 |
| Duty settle deck at the trained code | 12 ns | 186 |
| Lane run 0 | 37.06 ns | 1949 |
| Lane run 1 | 37.06 ns | 1946 |

At the runs' mean rate of 52.6 CPU s a simulated nanosecond, each run spent about 56 s in the 1.06 ns of reset, 53 s in the two start-up words, 1683 s in the 64 compared words and 158 s in the six words of tail. The compared words alone therefore cost 3.3 s a bit, more than the target, whatever the start-up costs.

### Changes

| Change | Saving at tt |
|---|---|
| The lane's training skips the extraction's slicer offset decks (`model.train(..., offset_spread=False)`), because the model with nominal slicers never reads their spread | 53 s |
| The fixed-code model case runs only where the logic gives no codes | 57 s |
| The settle deck runs 10 ns at tt and ff instead of 12 (16 ns at ss) | 43 s (143 against 186) |
| The comparison finds the lag over the bits that every lag covers and then counts every bit received at that lag (`lanemeasure.compare_at_lag`), so the tail is 4 words instead of 6 | 2 ns a run, about 200 s |
| `.options reltol=5e-3 vntol=1e-4` instead of `reltol=3e-3` | 10 % of the runs' Newton iterations |

The two start-up words stay, because CK needs about 1.75 ns at tt to recover from the start of the clock (`lane-clock-start.md`). One run of 128 words would save one reset, start-up and tail, about 4 ns or 190 CPU s, but it would double the runs' wall time to about 55 minutes, so the two runs stay in parallel.

The accuracy settings were compared on one 7.06 ns deck at tt (14 words, codes 36, 41 and 41, aggressors half a UI from the victim, slow nodes from the settle deck, tree of commit 8c007a3) against the same deck at a 1 ps step limit and `reltol=1e-3` (`build/lanebench/acc/ref1p`). The eye is measured at the slicer input over the bits from the third word on, and the 86 crossings of CK at the slicers after 2.5 ns at VDD/2 are compared one for one. The CPU seconds depend on the machine's load, so the iteration counts give the cost.

| Run | Step limit | Options | Iterations | Time points | Eye height | Eye width | CK crossings, mean and largest shift |
|---|---|---|---|---|---|---|---|
| `ref1p` | 1 ps | reltol=1e-3 | 28741 | 9217 | 191.02 mV | 0.7657 UI | reference |
| `b15` | 1.5 ps | reltol=3e-3 | 20940 | 6328 | -0.18 % | +0.03 % | +0.44 ps, 0.47 ps |
| `b15_vn` | 1.5 ps | reltol=3e-3 vntol=1e-4 | 19427 | 6336 | -0.18 % | +0.02 % | +0.44 ps, 0.48 ps |
| `b15_vnab` | 1.5 ps | reltol=3e-3 vntol=1e-4 abstol=1e-9 | 19274 | 6335 | -0.18 % | +0.01 % | +0.44 ps, 0.48 ps |
| `b15_rt5vn` | 1.5 ps | reltol=5e-3 vntol=1e-4 | 18903 | 6223 | -0.18 % | +0.01 % | +0.45 ps, 0.48 ps |
| `b15_rt10vn` | 1.5 ps | reltol=1e-2 vntol=1e-4 | 18602 | 6206 | -0.18 % | +0.01 % | +0.45 ps, 0.49 ps |

The bench takes `b15_rt5vn`. Its crossings stay 0.02 ps inside the 0.5 ps rule, and `reltol=1e-2` saves only 1.6 % more. The step limit sets almost all of the shift, so no setting of the tolerances buys a longer step.

### Result

`build/lanebench/a4_tt` ran the whole bench at tt (schematic, tree of commit 5b0296f with these changes, 3 ngspice runs at a time on a machine at a load near 6).

| Figure | Value |
|---|---|
| Bits compared | 1024, 0 errors, codes from the logic (deskew 30, references 39 and 37) |
| Bit times simulated | 1154 |
| CPU seconds, every process | 4158 |
| CPU seconds per compared bit | 4.06 |
| Codes, settle deck and model | 993 s (extraction 744, logic build and training 90, settle deck 143) |
| Lane runs | 1594 and 1571 s for 36.06 ns each |

The same changes with `reltol=3e-3` (`build/lanebench/a3_tt`, tree of commit 8c007a3, same codes, load near 4) cost 4291 CPU s, 4.19 s a bit, with runs of 1679 and 1645 s. The runs of `a4_tt` saved only 5 % against the 10 % fewer iterations, because the machine was more heavily loaded.

The figure misses the target of 2.0 by 2.06 s a bit. The runs alone cost 3.09 s a compared bit, about 44 CPU s a simulated nanosecond, and the codes about 1000 s. With the codes at that, 2.0 needs the runs at about 1050 CPU s, which is 15 CPU s a simulated nanosecond, three times fewer device evaluations than the 1.5 ps step and the deck's BSIM-CMG devices take now, where the device load is 87 % of the time. The tolerances hardly move the crossings, and the 2 ps step limit of the first attempt moved them by 0.87 ps, so that needs a cheaper device evaluation or fewer transistors in the deck, not a setting. The aim of 1.2 needs the codes cut as well.

## Simulated bits and the cost deck

### Simulated bits per compared bit

The bench prints `simulated_per_compared_bit`, the lane decks' simulated time in UI over the bits compared, beside `bits_simulated`. Each run simulates the reset (1.06 ns to the first word), the start-up words, 64 compared words and 4 tail words, and compares 512 bits. The calibration run is gone, and the settle deck is the duty bench's deck, so neither counts.

The ratios below follow from the run lengths.

| Corner | Start-up words | Bit times a run | Simulated per compared bit |
|---|---|---|---|
| tt, ff | 2 | 576.96 | 1.127 |
| ss, before | 6 | 608.96 | 1.189 |
| ss, now | 3 | 584.96 | 1.143 |

Three start-up words are enough at ss because CK high is back within 3 ps of 62.5 ps by 2.75 ns there, and the first compared bit then falls at 3.39 ns (see the design note *Lane bench: slicer clock at the first compared bit*, section "Three start-up words at ss"). The tail stays at four words. The runs' lags were 19 and 21 at ss and 23 at tt and ff, and a tail of three words would leave room for a lag of 24 bits only.

Four runs of 256 bits would each carry the same reset, start-up and tail, so they would simulate 320.96 bit times a run at tt (1.254 a compared bit) and 328.96 at ss (1.285). Only two runs of 512 meet 1.15. With two ngspice runs at a time, four runs would also take two rounds of 20.06 ns of deck at tt against one round of 36.06 ns, so two runs also give the lower wall time.

| Run | Corner | Errors | Bits compared | Bit times | Per compared bit | CK high at first bit | Eye | CPU s, fast build |
|---|---|---|---|---|---|---|---|---|
| `build/lane/before_ss` | ss | 0 | 1024 | 1218 | 1.189 | 60.34 and 62.49 ps, error 2.16 ps | 156.51 mV, 0.6866 UI | 882.4 |
| `build/lane/after_ss` | ss | 0 | 1024 | 1170 | 1.143 | 63.98 and 63.42 ps, error 1.48 ps | 156.51 mV, 0.6866 UI | 827.4 |
| `build/lane/before_tt` | tt | 0 | 1024 | 1154 | 1.127 | 62.59 and 62.06 ps, error 0.44 ps | 182.81 mV, 0.7361 UI | 727.1 |
| `build/lane/after_tt` | tt | 0 | 1024 | 1154 | 1.127 | 62.59 and 62.06 ps, error 0.44 ps | 182.81 mV, 0.7361 UI | 873.9 |
| `build/lane/after_ff` | ff | 0 | 1024 | 1154 | 1.127 | 62.65 and 62.63 ps, error 0.15 ps | 190.78 mV, 0.7571 UI | 810.6 |

Every run is of the schematic with the fast ngspice build, two lane runs at a time, on the circuit of commit f8ceb3f (`.venv/bin/python benches/lane/lane.py --corner ss --dir build/lane/after_ss`, and likewise). The `before` runs used the bench of f8ceb3f, which printed no ratio, so the ratio is computed from `bits_simulated` there. At ff only the present bench was run, whose decks at ff are those of f8ceb3f. The two tt runs simulated the same circuit and stimulus and gave the same figures, and their CPU differs by 20 % only because other simulations shared the machine.

### Cost deck

`python3 benches/lane/lane.py --cost-ns 3 --dir DIR` writes and runs one lane deck and nothing else: the bench's run 0 deck from its own `deck()`, with aggressor edges half a UI from the victim's, stopped after 3 ns. The codes and the victim's timing are fixed at those that the bench found at tt (deskew 52, references 40 and 41, `COST_CODES` in the bench), and the deck starts from zero charge with only the references preset, so no extraction, training or settle deck runs. It prints `cost_cpu_s`, the CPU seconds of the ngspice run, and `cost_cpu_s_per_ns`. The deck is rebuilt from the netlists of the tree it runs in, so the same command in two trees, run one after the other with the same build, compares their lane decks.

On the circuit of commit f8ceb3f at tt, with the fast build (`build/lane/cost_fast`, schematic, three runs after one warm-up), the ngspice run took a median of 18.99 CPU s (16.54 to 19.88), 6.33 CPU s a simulated ns, and the whole process 19.58 CPU s with Python's start and the deck's assembly.

With the stock build (`FARM_NGSPICE=0`, `build/lane/cost_stock`, schematic, three runs), the ngspice run took a median of 99.46 CPU s (90.07 to 102.81), 33.15 CPU s a simulated ns, and the whole process 100.07 CPU s.

The CPU figures are medians, because other simulations shared the machine. Note that the deck's first nanosecond is the reset from zero charge, where the bench's runs start the clock path settled, so its cost per ns is a yardstick for comparing trees rather than a prediction of a lane run. The two tt lane runs of `build/lane/after_tt` cost about 7.4 CPU s a simulated ns with the fast build (873.9 CPU s less the 343 s of codes and settle deck, over 72.12 ns).

## Fourth attempt: fewer transistors in the deck

The device load is 87 % of a lane run, so the fourth attempt takes transistors out of the deck instead of changing a setting. The clock divider was rebuilt from 74 devices to 46 (`doc/notes/clock_divider-rebuild.md`), the seven dividers that never slip use the same divider without its slip path, 26 devices (`doc/notes/clock_divider_free.md`), and the deserialiser's latch pairs became C2MOS flops and latches (`doc/notes/rx_deserialiser-lean.md`). The TX divided clocks gained their buffers and spines at the same time (`doc/notes/tx_divided_clock_spine.md`), which added 40 devices.

| Block | Devices before | Devices after |
|---|---|---|
| Eight clock dividers (three TX, three RX common, two in the deserialiser) | 592 | 228 |
| Deserialiser latches and its clock inverter | 232 | 112 |
| TX divided clock buffers | 0 | 40 |
| Lane deck, flattened | 1413 | 969 |

The cost deck was timed in two trees, one run after the other at tt with the same build each time: the tree of commit f8ceb3f with the cost deck added (commit 3f899b9), and the rebuilt tree, whose lane deck is that of commit 0bacaff.

| Build | Present (CPU s, median) | Rebuilt (CPU s, median) | Ratio, median of the pairs (range) |
|---|---|---|---|
| Fast, four pairs | 27.40 | 17.70 | 0.649 (0.609 to 0.727) |
| Stock (`FARM_NGSPICE=0`), three pairs | 94.71 | 68.63 | 0.740 (0.725 to 0.744) |

The figures are whole-process CPU seconds of `lane.py --cost-ns 3` (runs `build/cost/present`, `rebuilt`, `present_stock` and `rebuilt_stock`, schematic). Other simulations shared the machine during the fast pairs, whose spread is wide, so the stock figure of 0.74 is the one to quote. It misses the 0.65 by 0.09. The deck's remaining devices sit mostly in the TX serialiser (202), the deskew line (152), the two slicers and DACs (112) and the RX data lane's clock path, none of which was changed here.
