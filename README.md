# coulane

coulane is a 16 Gb/s single-ended die-to-die lane for chiplets that sit side by side on an organic package. Sixteen data lanes and one forwarded 8 GHz half-rate clock cross a 15 mm, 50 ohm package trace. Each data lane moves one 16-bit word per 1 GHz word clock, and low latency is its first goal. It is designed on the ASAP7 predictive FinFET models at 0.7 V and simulated in ngspice. It is a pre-layout design: no analog block is drawn, and wire loads are estimated on every net.

```
TX word (16 b, 1 GHz) -> rtl/coulane_tx: pattern select, 16:8 (2 GHz), idle gating
  -> tx_serialiser: CMOS latch-mux 8:4 (2 GHz), 4:2 (4 GHz), retimer (8 GHz)
  -> tx_selector: tail-less CML 2:1 with internal peaking (8 GHz clock pair from local inverters on coupling capacitors)
  -> tx_predriver (two inverters a side) -> tx_driver (N-over-N)
  -> pad 150 fF -> package_channel, 15 mm, two coupled aggressors -> pad 150 fF -> rx_termination 50 ohm
  -> two PMOS-input strongarm_slicer with tail enable (CK, CKB), each against its own reference_dac
  -> rx_deserialiser 2:8 (C2MOS flops and latches, lane divide by 2 and 4, slip) -> rtl/coulane_rx: FIFO, 8:16, alignment, training

tx_clocking (tx_clock_buffer, clock_divider_free x3 from the buffer's input, tx_divided_clock_buffer x2)
  -> tx_clock_spine to 17 lanes, tx_divided_clock_spine (4 and 2 GHz) to 16 data lanes
  -> tx_clock_lane: replica tx_selector sending 1010, tx_predriver, tx_driver
  -> identical channel -> rx_clock: rx_termination, clock_receiver, spine to 16 lanes, clock_divider_free x3
  -> per lane: clock_delay -> deskew_line (48 stages, 7-bit code) -> duty_corrector (loop around CK, CKB)
  -> phase_splitter -> CK, CKB

rtl/coulane_rx (RX chiplet) <- sideband: pattern, idle, slot requests and acknowledge -> rtl/coulane_tx (TX chiplet)
```

## Results

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS bit errors through pads and channel, codes from the logic on the model | 0 | 0 of 1024 | 0 of 1024 | 0 of 1024 | lane |
| Eye height at the slicer input (mV) | at least 60 at ss | 183.8 | 154.6 | 190.4 | lane |
| Eye width at the slicer input (UI) | at least 0.5 at ss | 0.747 | 0.693 | 0.761 | lane |
| Model against transistors, eye height and width (%) | at most 20 | 6.3, 7.9 | 4.2, 17.9 | 4.9, 5.8 | lane |
| CK high time over the 16 cycles from the first compared bit (ps) | 62.5 +/- 3 | 62.3 | 61.5 | 62.5 | lane |
| Energy per bit of the link (pJ/bit) | at most 1.4 at tt | 0.270 | 0.220 | 0.334 | lane |
| Selector output eye width at each pre-driver chain's trip point, worst chain (UI) | at least 0.8 at ss | 0.879 | 0.866 | 0.883 | tx |
| Even/odd pulse-width distortion at the driver output (ps) | at most 4 | 0.43 | 0.70 | 0.67 | tx |
| The same, worst of 20 mismatch seeds at 10 mV per device (ps) | at most 4 (project row) | 2.69 | 3.95 | | tx_mismatch |
| CK high time at the slicer pins, worst error of 20 mismatch seeds at 10 mV per device (ps) | at most 3 (project row) | 1.11 | 1.23 | | rx_clock_mismatch |
| Deskew range (ps) | at least 62.5 | 135.5 | 229.7 | 77.0 | deskew |
| Largest deskew step (ps) | at most 4 | 1.81 | 3.26 | 0.99 | deskew |
| Slicer offset after trim, worst of 40, codes chosen by the search with the DAC's settling (mV) | at most 8 | 3.70 | 5.72 | 4.98 | offset |
| CK high time at the slicer pins, worst error over codes 0, 32, 64, 96, 127 (ps) | at most 3 (project row) | 0.53 | 0.80 | 0.33 | duty |
| Latency, worst over 16 alignment offsets (word clocks) | at most 5 | 4.332 | 4.368 | 4.305 | model |
| Wake from 10 us idle (word clocks), codes changed | at most 64, 0 | 23, 0 | 23, 0 | 24, 0 | model |
| Failed checks while the delays, levels and DAC move from ff to ss in ACTIVE | 0 (project row, at ss) | | 0 | | model |
| Slicer 35 mV above its reference: bring-up, codes from the one a settled DAC gives | ACTIVE, at most 1 (project rows) | ACTIVE, 1 | ACTIVE, 0 | ACTIVE, 0 | model |
| Draws of all 32 slicer offsets that end in FAIL where a settled DAC trains | 0 of at least 16 (project row) | 0 of 16 | 0 of 16 | 0 of 16 | model |
| Trained references less those of a settled DAC, mean over the search cases (codes) | -0.5 to 0.5 (project row) | -0.01 | -0.11 | -0.13 | model |
| Timing margin at 1e-12, model estimate with stated noise and jitter (forwarded clock's crosstalk jitter left out) (UI) | at least 0.3 (stretch) | 0.720 | 0.707 | 0.731 | model |
| Routed logic, worst setup slack at the slow and the fast library corner (ps) | at least 0 | -813.6, -596.0 | | | flow |
| Routed logic, worst hold slack at the slow and the fast library corner (ps) | at least 0 | 24.5, 4.0 | | | flow |
| Routed logic, routing violations | 0 | 0 | | | flow |

The margin and flow rows come from the runs named under Timing budget and Routed logic below; the flow's library corners are its own, so its rows sit in the tt column. The three search rows come from the search cases of the model bench run on the committed parameter files (runs `build/dac_search/new_tt`, `new_ss` and `new_ff`, model with the real logic; `build/m_ss` gave the same at ss). The lane rows come from the runs `build/lane2_tt`, `build/lane2_ss` and `build/lane2_ff` (`.venv/bin/python benches/lane/lane.py --corner X --dir DIR`) and the offset row from the runs `build/offset_final/*` of the present tree, on this machine with the stock ngspice. Every other figure in the table comes from the clean-clone sign-off run of commit 1c46a2d (wall 2148 s on 8 cores, 3.49 CPU hours; rows not listed here as changed are from the run of 73d1fb7) with the stock ngspice. Every figure comes from the schematics with estimated wire loads and junction areas, except the latency, wake and ramp rows, which come from the real-number model with the real logic on parameters extracted in the same command, and the search rows, which come from the same model on the committed parameter files. None comes from a layout. The lane rows come from `benches/lane/lane.py`: two runs at each corner, one with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each. The logic bench (`benches/logic/logic.py`, model on parameters that it extracts at tt) passed all 40 of its cases in the same run, with the failing calibration flagged, no error after idle and resume, and no unknown output after reset in Icarus.

The lane carries PRBS7 with no error at every corner on the codes that the logic finds on the model. At ss the deserialiser's lane divider used to swallow CK pulses whenever CK stayed high for more than about 64 ps, which the clock trace's aggressors caused in one run of two. The clock divider has since been rebuilt with 46 devices in place of 74, and keeps every pulse for CK high times of 28.8 to 93.9 ps at ss (`doc/notes/clock_divider-rebuild.md`). The seven dividers that never slip use `clock_divider_free`, the same divider without its slip path (26 devices). The lane also sends one more start-up word at ss (three against two), so the duty loop has recovered from the runs' clockless start by the first compared bit. The start row takes the mean CK high time over the 16 cycles from that bit, because the clock trace's aggressors move the high time of single cycles by several ps at ss (`doc/notes/lane-clock-start.md`).

The TX selector drives its clock coupling capacitors from two local inverters, so its clock switches see edges three times faster (`doc/notes/tx_selector-clock-switch-mismatch.md`). The worst even/odd distortion over 20 mismatch seeds now meets 4 ps at tt and ss (2.49 and 3.62 ps). Note that the mismatch bench's TX divider is now the 26-device divider without slip, so every later device draws another offset for the same seed, and these figures are no paired comparison with the 4.06 and 6.07 ps of the earlier 20 seeds. The clock lane's duty error at its driver output reaches 9.1 ps at tt over the same seeds, which the RX duty loop removes at the slicer pins.

With doubled wire loads at ss the lane's stretch run trains on the model and prints an eye of 154.2 mV and 0.675 UI at the slicer input (goal 45 mV), but CK never reaches the slicer pins, so no bit is compared there, and in the wire-load runs of commit 5fb7c6e the duty bench got no CK in its idle run either. The RX clock path loses most ([doc/wire-load.md](doc/wire-load.md)). Each block's shortest bench, the lane and the model were also run once at four crossings of the specification's ranges outside the locked corners ([doc/crossed-corners.md](doc/crossed-corners.md)). The lane compared 1024 bits with 0 errors at each, and every binding row was met, after two repairs that the crossings called for: training now keeps the wider of two eyes that the ends of the deskew range cut, where it had ended in FAIL at ff, 125 C and 0.665 V, and the clock receiver's decks give every node a 10 Gohm shunt, without which their operating point failed at ss and -40 C. One case still fails there: at ss with passives -15 % the model's ramp case stalls because its tracking slots leave the user about a quarter of the link. Five circuit faults, a logic fault and a layout fault are planted as `[[fault]]` entries. Of the circuit faults: the TX selector's odd-half clock switch drawn with 28 fins instead of 40, which the `tx` bench catches on the distortion row (4.37, 8.30 and 3.22 ps at tt, ss and ff with `signoff sim` on a patched copy of commit 42dee2e; at half width the bench at ss could no longer align its record, and signoff counts a bench that fails to run as no catch), and the reference DAC's output shunt entered in kilohms, which leaves the DAC 1.56 times too tall. The model's ramp caught the DAC fault while it started from a committed ff file. Now that it starts from ff parameters extracted in the same command, the training absorbs the taller DAC at both corners and the fault is no longer caught, so it stays in as a listed miss in `signoff/pending`. The third fault enters the second RX clock spine section as 200 ohm instead of 20 ohm, so CK reaches the slicers about 12 ps later. The ramp's bring-up at ff caught it while training failed on a range that touched an end of the code range. Training now keeps the wider clipped eye, so this fault too is a listed miss ([doc/notes/model-ramp-on-fresh-ff.md](doc/notes/model-ramp-on-fresh-ff.md)). The fourth enters the reference DAC's 500 fF output capacitor as 5 pF, so the DAC settles ten times slower. At ss, 7 of the model bench's 16 alignment cases then end in FAIL with a clipped reference window, so the bench exits with an error there and no row of it is measured, which sign-off counts as no catch, so it is a listed miss as well (clean-clone `.ci/run` of commit 78dd23e, model). No caught circuit fault now moves a row of the model, and `signoff/pending` lists that as `fault_model_row`. The fifth circuit fault draws the RX duty loop's first stage with one device each for its pair, mirror and load, and the `rx_clock_mismatch` bench catches it on its mismatch row. The logic fault `fifo_restart_wrong_entry` makes the lane FIFO's restart pick the entry that is about to be written. The logic bench's check of the first read after every restart catches it on `logic_failures`: all 40 cases fail on the patched copy, against none on the clean tree (`python3 benches/logic/logic.py --jobs 2`, model at tt). The layout fault `flow_gearbox_hold_multicycle` drops the hold multicycle that goes with the TX gearbox's setup multicycle. The flow's repair then reaches its buffer limit, and `flow_hold_slow` reads -295.4 ps (-406.1 ps at fast) on the routed TX block, against 32.4 ps clean (`flow/flow.py coulane_tx` on a patched copy, 1340 CPU s, routed layout). `signoff/pending` lists every open row with its reason and best figure.

The lane bench at tt cost 1494 CPU seconds for 1024 compared bits in the clean-clone run of 73d1fb7 (1.46 CPU s a bit, 1154 bit times simulated, 251 s of it extraction, training and settle deck; 1.47 at ss and 1.55 at ff). That run was made on a machine whose single ngspice build runs the lane's cost deck at tt in 49.2 CPU s, against 68.6 CPU s for the stock build on the machine of the clean-clone run of 0bacaff, so CPU figures of the two runs do not compare one for one. On that earlier machine the lane bench at tt cost 2272 CPU s (2.22 a bit, 499 s of codes), against 4519 s in the run of 2381fd8. The lane deck now holds 969 transistors instead of 1413, and its cost deck runs at 0.74 of the old one side by side (`doc/notes/lane-cpu-cost.md`, fourth attempt). The model's extraction costs 0.305 of what it did before its second cut, as the median of five pairs at ss run in turn with the stock build (`doc/notes/model-extraction-cost.md`).

## Cost of sign-off

The clean-clone `.ci/run` of commit 5b77b0a took 51.0 minutes of wall time (3061 s) and 5.84 CPU hours (user and system of every process it waited for) on 8 cores of this machine, with an empty HOME, and ended SIGNOFF OPEN with only the items of `signoff/pending` open. The spec check took 2218 s and the faults 735 s of it. The flow bench added 2990 CPU s and 631 s of wall time to the spec check, and its fault reroutes the TX block in 1272 CPU s and 700 s. The model bench's search cases, 34 bring-ups at each corner, and a bring-up 1.6 times as long as before raised the model bench to 829 to 1171 CPU s and the logic bench to 820 CPU s, against 500 to 754 and 588 CPU s in the run of 4599917. The earlier clean-clone run of 73d1fb7 took 37.0 minutes and 3.55 CPU hours on a machine whose ngspice ran the lane's cost deck 1.40 times faster, so the two do not compare one for one. On 2 cores the CPU of this run would take at least 179 minutes, so `plan_ci_two_cores` stays in `signoff/pending`. `.ci/run` ends with the table below, which `tools/time_table.py` reads from the sign-off's own run folders: the command benches run under `tools/timed.py`, which records each one's CPU and wall seconds, and the deskew deck prints ngspice's analysis time. The allowances are in `tools/time_allowance.toml`. Each sits above its bench's measured cost, and their sum is no estimate of a run. The model bench at ss took 1171 CPU s in this run against its allowance of 1100, so the model and logic allowances were raised to 1500 and 1100 CPU s after it, and the table gives the new ones.

| Fault | Bench | Corner | CPU s | Wall s | Allowed CPU s | |
|---|---|---|---|---|---|---|
| - | deskew | ff | 714 | 715 | 1100 |  |
| - | deskew | ss | 629 | 629 | 1100 |  |
| - | deskew | tt | 619 | 620 | 1100 |  |
| - | duty | ff | 252 | 273 | 600 |  |
| - | duty | ss | 218 | 259 | 600 |  |
| - | duty | tt | 248 | 551 | 600 |  |
| - | flow | tt | 2990 | 631 | 4500 |  |
| - | lane | ff | 1546 | 1598 | 2500 |  |
| - | lane | ss | 1329 | 1439 | 2500 |  |
| - | lane | ss_wire_scale_2.0 | 469 | 914 | 2500 |  |
| - | lane | tt | 1423 | 1564 | 2500 |  |
| - | logic | tt | 820 | 1122 | 1100 |  |
| - | model | ff | 856 | 776 | 1500 |  |
| - | model | ss | 1171 | 1437 | 1500 |  |
| - | model | tt | 829 | 788 | 1500 |  |
| - | offset | ff | 235 | 213 | 700 |  |
| - | offset | ss | 222 | 209 | 700 |  |
| - | offset | tt | 242 | 237 | 700 |  |
| - | rx_clock_mismatch | ss | 151 | 142 | 500 |  |
| - | rx_clock_mismatch | tt | 176 | 188 | 500 |  |
| - | tx | ff | 248 | 216 | 400 |  |
| - | tx | ss | 137 | 117 | 400 |  |
| - | tx | tt | 234 | 193 | 400 |  |
| - | tx_mismatch | ss | 273 | 221 | 700 |  |
| - | tx_mismatch | tt | 458 | 368 | 700 |  |
| duty_loop_single_devices | rx_clock_mismatch | ss | 132 | 95 | 500 |  |
| duty_loop_single_devices | rx_clock_mismatch | tt | 146 | 139 | 500 |  |
| fifo_restart_wrong_entry | logic | tt | 750 | 495 | 1100 |  |
| flow_gearbox_hold_multicycle | flow | tt | 1272 | 700 | 4500 |  |
| reference_dac_shunt_open | model | ss | 1066 | 730 | 1500 |  |
| rx_clock_spine_section_resistor | model | ss | 1022 | 689 | 1500 |  |
| selector_switch_narrow | tx | ff | 276 | 145 | 400 |  |
| selector_switch_narrow | tx | ss | 119 | 66 | 400 |  |
| selector_switch_narrow | tx | tt | 215 | 151 | 400 |  |

CPU of every bench run: 21485 s (5.97 h) against 41700 s allowed; spread over 8 cores at least 44.8 min, over 2 cores at least 179.0 min
Longest run: lane at ff, 1598 s of wall time

The lane at each corner is the longest item: about 300 CPU s of extraction, training and settle deck, then two runs of 36 ns side by side. The deskew deck runs its 128 codes one after the other in one ngspice process. The faults run after the spec check, so the flow fault's TX route and the model faults' runs at ss add their wall time at the end.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the development machines. Its configuration is `signoff/coulane.toml`, which includes the specification's locked limits in `signoff/coulane.limits.toml` and adds the project's own rows for the duty loop. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which also lists every part of the specification not built yet. CI prints that list.

## Getting started

You need ngspice 45 with OSDI, xschem, Verilator 5, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default), Python 3.11, `signoff`, and OpenROAD-flow-scripts with `openroad` and `yosys` under `$FLOW_HOME` for the flow bench (`$PYTHON_EXE` with the klayout module draws the layout plot). Then:

```
make lane        # installs the Python packages into .venv, netlists every cell, trains the logic on the model, runs the lane at tt
make test        # the same set-up, then the channel fit check and the known-answer tests
```

`make lane CORNER=ss` runs another corner. `make bench` runs the lane at tt and prints its CPU seconds per compared bit. `make tx` runs the TX bench, `make deskew-walk CORNER=ss` the deskew code walk (too long for CI), and `make signoff` the whole sign-off. `.ci/run` runs `make test` and the whole sign-off, and prints the run's wall and CPU time.

## How the lane bench works

`benches/lane/lane.py` builds the lane deck from `spice/lane_slice.spice` and every leaf-cell netlist. Before the transistor runs it does three things at the corner, all in the same command:

1. It runs the model's parameter extraction (`benches/model/extract.py`), a set of short transistor decks, and trains the real logic on the real-number model of sixteen lanes. The deskew and reference codes that the logic finds for lane 7, whose slicers are nominal, become the slice's codes. Where the logic does not reach ACTIVE, the bench takes codes from the model's own eye and reports its errors as `bit_errors_with_model_eye_codes`, so no PRBS row can pass on them.
2. It settles the duty loop at the trained deskew code with the duty bench's settle deck (`benches/duty/duty.py`) and starts every lane run from the loop's settled nodes.
3. It takes the victim's edge phase, edge time and high level at the TX pad from the extraction, to place the aggressors.

The 8 GHz clock comes from a pulse source with 15 ps edges behind 100 ohm. The eight 2 Gb/s inputs come from PWL sources with 15 ps edges behind 500 ohm, changing 250 ps after each 2 GHz edge, which stands in for the RTL's output flops. The aggressors on both sides of the data trace and of the clock trace are PWL sources at the victim's swing and 20 to 80 % edge time, behind 40 ohm, each with its own PRBS7 seed. The data, reset and aggressor PWL sources are written as B-sources, which set no breakpoints and so save a quarter of the time points (`doc/notes/lane-cpu-cost.md`). They are bench stimulus behind their source resistors, and none stands between the IP's blocks.

Two runs with their own PRBS7 seeds run in parallel. Run 0 places the aggressor edges half a UI from the victim's (the worst phase for height), and run 1 aligns them (the worst phase for the crossings). Each compares 512 bits after two start-up words (three at ss), 1024 in all, with a 1.5 ps step limit and `reltol=5e-3 vntol=1e-4`, which keep the slicer clock crossings within 0.5 ps and the eye within 1 % of a 1 ps step limit. The bench reports the errors, the smallest eye height and width at the slicer input over both runs, the model's eye at lane 7 and the error of each against the transistors, the mean CK high time over the 16 cycles from the first compared bit (and over the four before it), the energy per bit, and the CPU cost. With doubled wire loads (`wire_scale = 2`) it runs one run of 16 words, because the stretch row reads only the eye. The measurements are defined in [doc/measurements.md](doc/measurements.md). The bench prints `simulated_per_compared_bit` (at most 1.15 at every corner), and `python3 benches/lane/lane.py --cost-ns 3 --dir DIR` runs only its first lane deck for 3 ns at fixed tt codes from zero charge, so you can compare the lane deck's CPU in two checkouts with the same ngspice build.

Energy per bit is the link's: the data lane at both ends plus one sixteenth of the clock lane, the TX clock buffer, dividers and spine, and the RX clock receiver, spine and common dividers, over 16 Gb/s. The bench also prints the figure with the whole clock path charged to this one lane.

A short run proves no low error rate. ngspice's devices are noiseless in a transient, so the lane bench's zero errors show a working data path over the bits it compared, and nothing about a bit-error ratio. The model leaves out noise and jitter too.

## Logic and model

The logic is synthesisable SystemVerilog in `rtl/`, split into a TX half and an RX half that talk over a sideband of a few slow package wires. [doc/logic.md](doc/logic.md) gives the bring-up sequence, the sideband signals, idle and wake, and the register map of each half. The RX half is built from sixteen identical lane blocks and one common block, so the place-and-route flow runs on three blocks (below). The real-number model in `model/` wraps the real logic with the analog parts of all sixteen lanes, whose parameters come from transistor decks at the same corner ([doc/model.md](doc/model.md)). The `logic` bench (`benches/logic/logic.py`) closes both loops around the model in Verilator over its cases and runs the Icarus reset test. The `model` bench (`benches/model/model.py`) extracts the parameters at each corner and measures bring-up, latency, wake and the drift case. Every run of the model takes parameters extracted in the same command: the logic bench extracts at tt, and the model bench at ss also extracts at ff for the drift case. The committed `model/params/*.txt` feed only the training-trace plot.

![Bring-up of one lane on the model](doc/plots/training_tt.png)

The plot shows lane 7's deskew and reference codes through one bring-up on the model at tt with the real logic, made by `benches/training/plot_training.py` from the committed `model/params/tt.txt`: the reference sweeps up and down at eight coarse deskew codes, each after a held end code, the kept phase, the deskew refinement, and the word alignment.

## Routed logic

The `flow` bench (`flow/flow.py`) takes each of the three logic blocks through the stock OpenROAD flow on the asap7 platform under `$FLOW_HOME`: Yosys with the slang front end at the slow library corner, floorplan, placement, clock tree, timing repair at the slow and fast corners, and detailed routing. The three blocks run side by side with two threads each. The bench then times each routed block at both corners with its wires extracted and the 5 % derate of its SDC (`flow/*.sdc`, one a block, in ps, each port budget with its source). It prints the worst of each slack and the routing violations over the blocks for the five flow rows, and a line for each block. Routed layouts are kept under a hash of their inputs in `build/flow-cache`, so an unchanged block is timed again without being routed again. `make flow` runs it, and `make layout-plot` draws the plot below with the klayout module of `$PYTHON_EXE` from the routed DEFs.

![Routed logic blocks](doc/plots/layout.png)

| Block | Cells | Cell area (um2) | Setup slack slow / fast (ps) | Hold slack slow / fast (ps) | Route violations |
|---|---|---|---|---|---|
| `coulane_tx` | 4,942 | 738.1 | 3.0 / 124.9 | 32.4 / 9.6 | 0 |
| `rx_lane`, placed sixteen times | 4,558 | 570.3 | -813.6 / -596.0 | 24.5 / 4.0 | 0 |
| `rx_common` | 5,010 | 593.0 | 2.0 / 98.0 | 35.6 / 11.2 | 0 |

These are layout figures of the logic from the flow run `build/flow6` on this machine: `rx_lane` and `rx_common` side by side with two threads each (1,952 CPU s, 10 minutes of wall time), then `coulane_tx` with four threads (1,058 CPU s, 6 minutes), which gave the same figures as in the earlier run `build/flow4`. The hold and routing rows are met. Both setup rows miss in `rx_lane` after three recorded attempts ([doc/notes/flow-timing.md](doc/notes/flow-timing.md)). Each FIFO entry is written 250 to 750 ps before the word clock edge that hands out its word. So the entry has 250 ps to reach every flop that takes that word, and the marker flag on the word must reach `rx_common` on the same edge. A read register on the 2 GHz clock would close it at the cost of half a word clock of latency. That register is not built, so both rows stay in `signoff/pending`. In `rx_common` the sequencer's fold of the sixteen `at_target` flags, its worst path, meets setup by 2.0 ps at slow, without the register on those flags that an earlier attempt tried and took out again.

## Timing budget

`budget/budget.py` turns the model's eye at lane 7 into a dual-Dirac bathtub. It adds the slicer input's noise and the clock receiver's jitter, each from a `.noise` run of the schematic at the same corner, and an assumed 1 mV rms for the slicer and 0.5 ps rms for every other clock stage ([doc/budget.md](doc/budget.md)). The model bench runs it at every corner and prints `margin_ui_1e12` for the stretch row. The margins are model estimates over 637 bits of the model's eye: 0.720 UI at tt (1.015 mV, 0.540 ps rms), 0.707 UI at ss (1.019 mV, 0.591 ps rms) and 0.731 UI at ff (1.013 mV, 0.519 ps rms), against at least 0.3 UI. The margin leaves out the forwarded clock's crosstalk jitter, because the model's sampling clocks are placed by fixed delays. These come from model bench runs at each corner on commit 006c09a of the budget's branch, and the clean-clone sign-off run of commit 4599917 printed the same figures.

![Bathtub at ss](doc/plots/bathtub_ss.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the project's nfet and pfet symbols |
| `spice/` | hand-written SPICE levels above the leaf cells, and the generated channel |
| `channel/` | channel fit and plot scripts |
| `rtl/` | the logic's TX and RX halves |
| `model/` | the real-number model and its generated parameter files |
| `benches/` | ngspice benches, one folder a block, the lane, TX, duty, offset, model and logic benches |
| `flow/` | the logic's OpenROAD flow script, its SDCs and the layout plot |
| `budget/` | the timing budget at 1e-12 and its bathtub plot |
| `tools/` | netlisting, the ngspice runner, the measurement code, the sign-off time table and the logic's first block synthesis |
| `tests/` | known-answer tests, with their inputs in `tests/cases/` |
| `doc/` | design review, logic and model guides, measurement definitions, datasheet, design notes and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
