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
| Eye height at the slicer input (mV) | at least 60 at ss | 180.4 | 159.9 | 189.4 | lane |
| Eye width at the slicer input (UI) | at least 0.5 at ss | 0.726 | 0.752 | 0.716 | lane |
| Model against transistors, eye height and width (%) | at most 20 | 5.9, 1.8 | 7.5, 3.1 | 6.1, 1.2 | lane |
| CK high time before the first compared bit (ps) | 62.5 +/- 3 | 60.9 | 61.0 | 62.0 | lane |
| Energy per bit of the link (pJ/bit) | at most 1.4 at tt | 0.257 | 0.210 | 0.317 | lane |
| Selector output eye width into the pre-driver (UI) | at least 0.8 at ss | 0.960 | 0.943 | 0.968 | tx |
| Even/odd pulse-width distortion at the driver output (ps) | at most 4 | 0.49 | 0.79 | 0.67 | tx |
| The same, worst of 20 mismatch seeds at 10 mV per device (ps) | at most 4 (project row) | 4.06 | 6.07 | | tx_mismatch |
| Deskew range (ps) | at least 62.5 | 135.5 | 229.7 | 77.0 | deskew |
| Largest deskew step (ps) | at most 4 | 1.81 | 3.26 | 0.99 | deskew |
| Slicer offset after trim, worst of 40 (mV) | at most 8 | 5.30 | 3.27 | 3.84 | offset |
| CK high time at the slicer pins, worst error over codes 0, 32, 64, 96, 127 (ps) | at most 3 (project row) | 0.60 | 0.87 | 0.41 | duty |
| Latency, worst over 16 alignment offsets (word clocks) | at most 5 | 4.303 | 4.329 | 4.284 | model |
| Wake from 10 us idle (word clocks), codes changed | at most 64, 0 | 23, 0 | 23, 0 | 24, 0 | model |
| Failed checks while the delays, levels and DAC move from ff to ss in ACTIVE | 0 (project row, at ss) | | 0 | | model |

The tt and ff columns of the lane rows, and the deskew, offset, duty, latency and wake rows, come from the clean-clone sign-off run of commit 2381fd8. The ss column of the lane rows comes from `signoff sim signoff/coulane.toml lane --corner ss` on the clock divider of commit 2b3feb3 (run `build/sslane/signoff/lane_ss`). The tx rows come from `signoff sim` of the `tx` bench on the selector of commit 972935a (runs `build/selector/a3_tx_tt`, `_ss`, `_ff`), the mismatch row from the `tx_mismatch` bench on the same selector (runs `build/selector/a3_mm_tt`, `_ss`), and the ramp row from the model bench at ss on the tree of commit 3c44ce5. Every figure comes from the schematics with estimated wire loads and junction areas, except the latency, wake and ramp rows, which come from the real-number model with the real logic. None comes from a layout. The lane rows come from `benches/lane/lane.py`: two runs at each corner, one with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each. The logic bench (`benches/logic/logic.py`, model at the tt parameters) passed all 39 of its cases in the 2381fd8 run, with the failing calibration flagged, no error after idle and resume, and no unknown output after reset in Icarus.

The lane carries PRBS7 with no error at every corner on the codes that the logic finds on the model. At ss the deserialiser's lane divider used to swallow CK pulses whenever CK stayed high for more than about 64 ps, which the clock trace's aggressors caused in one run of two. The clock divider has since been rebuilt with 46 devices in place of 74, and keeps every pulse for CK high times of 28.8 to 93.9 ps at ss (`doc/notes/clock_divider-rebuild.md`). The seven dividers that never slip use `clock_divider_free`, the same divider without its slip path (26 devices). The lane also sends one more start-up word at ss (three against two), so the duty loop has recovered from the runs' clockless start by the first compared bit (`doc/notes/lane-clock-start.md`).

The TX selector now drives its clock coupling capacitors from two local inverters, so its clock switches see edges three times faster. That cut the even/odd distortion over 20 mismatch seeds from 5.90 to 4.06 ps at tt and from 8.11 to 6.07 ps at ss, still above the 4 ps of the project's row, where the TX clock buffer's own mismatch now takes the largest share (`doc/notes/tx_selector-clock-switch-mismatch.md`).

With doubled wire loads at ss the TX runs again, but the lane stops in the model's extraction, whose deskew deck records 1 ns while the line's code-0 delay grows from 384 to 500 ps, and the duty bench gets no CK to the slicer pins in its idle run. The RX clock path loses most, because the RX clock spine passes only 0.25 V of swing to the lane ([doc/wire-load.md](doc/wire-load.md)). Each block's shortest bench was also run at four crossings of the specification's ranges outside the locked corners, and none failed a row or a function check ([doc/crossed-corners.md](doc/crossed-corners.md)). Two circuit faults are planted as `[[fault]]` entries: the TX selector's odd-half clock switch drawn with 28 fins instead of 40, which the `tx` bench catches on the distortion row (4.37, 8.30 and 3.22 ps at tt, ss and ff with `signoff sim` on a patched copy of commit 42dee2e; at half width the bench at ss could no longer align its record, and signoff counts a bench that fails to run as no catch), and the reference DAC's output shunt entered in kilohms, which leaves the DAC 1.56 times too tall. The model's ramp caught the DAC fault while it started from a committed ff file. Now that it starts from ff parameters extracted in the same command, the training absorbs the taller DAC at both corners and the fault is no longer caught, so it is listed in `signoff/pending` until a slip that moves a model row replaces it. `signoff/pending` lists every open row with its reason and best figure.

The lane bench at tt cost 4519 CPU seconds for 1024 compared bits in the sign-off run of 2381fd8 (4.41 CPU s a bit, 1154 bit times simulated, 1157 s of it extraction, training and settle deck) and 59 minutes of wall time, on an 8-core machine loaded by the whole sign-off. On a lighter load the same bench took 4.06 CPU s a bit (`doc/notes/lane-cpu-cost.md`, third attempt), and the lane at ss with six start-up words took 3.76 CPU s a bit (run `build/sslane/signoff/lane_ss`). The whole `.ci/run` of 2381fd8 took 86 minutes of wall time and 7.5 CPU hours (user and system of every process it waited for) on 8 cores, which other simulations shared, so on 2 cores it would not fit in 120 minutes. Both figures are listed in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the development machines. Its configuration is `signoff/coulane.toml`, which includes the specification's locked limits in `signoff/coulane.limits.toml` and adds the project's own rows for the duty loop. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which also lists every part of the specification not built yet. CI prints that list.

## Getting started

You need ngspice 45 with OSDI, xschem, Verilator 5, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default), Python 3.11 and `signoff`. Then:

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

Two runs with their own PRBS7 seeds run in parallel. Run 0 places the aggressor edges half a UI from the victim's (the worst phase for height), and run 1 aligns them (the worst phase for the crossings). Each compares 512 bits after two start-up words (three at ss), 1024 in all, with a 1.5 ps step limit and `reltol=5e-3 vntol=1e-4`, which keep the slicer clock crossings within 0.5 ps and the eye within 1 % of a 1 ps step limit. The bench reports the errors, the smallest eye height and width at the slicer input over both runs, the model's eye at lane 7 and the error of each against the transistors, the CK high time over the four cycles before the first compared bit, the energy per bit, and the CPU cost. With doubled wire loads (`wire_scale = 2`) it runs one run of 16 words, because the stretch row reads only the eye. The measurements are defined in [doc/measurements.md](doc/measurements.md). The bench prints `simulated_per_compared_bit` (at most 1.15 at every corner), and `python3 benches/lane/lane.py --cost-ns 3 --dir DIR` runs only its first lane deck for 3 ns at fixed tt codes from zero charge, so you can compare the lane deck's CPU in two checkouts with the same ngspice build.

Energy per bit is the link's: the data lane at both ends plus one sixteenth of the clock lane, the TX clock buffer, dividers and spine, and the RX clock receiver, spine and common dividers, over 16 Gb/s. The bench also prints the figure with the whole clock path charged to this one lane.

A short run proves no low error rate. ngspice's devices are noiseless in a transient, so the lane bench's zero errors show a working data path over the bits it compared, and nothing about a bit-error ratio. The model leaves out noise and jitter too.

## Logic and model

The logic is synthesisable SystemVerilog in `rtl/`, split into a TX half and an RX half that talk over a sideband of a few slow package wires. [doc/logic.md](doc/logic.md) gives the bring-up sequence, the sideband signals, idle and wake, and the register map of each half. The RX half is built from sixteen identical lane blocks and one common block, so the place-and-route flow can run on three blocks: the TX half (4,374 cells), the RX lane block (3,066) and the RX common block (3,429), as `tools/synth_blocks.py` maps them with Yosys to the asap7 RVT TT cells. The real-number model in `model/` wraps the real logic with the analog parts of all sixteen lanes, whose parameters come from transistor decks at the same corner ([doc/model.md](doc/model.md)). The `logic` bench (`benches/logic/logic.py`) closes both loops around the model in Verilator over its cases and runs the Icarus reset test. The `model` bench (`benches/model/model.py`) extracts the parameters at each corner and measures bring-up, latency, wake and the drift case. Every run of the model takes parameters extracted in the same command: the logic bench extracts at tt, and the model bench at ss also extracts at ff for the drift case. The committed `model/params/*.txt` feed only the training-trace plot.

![Bring-up of one lane on the model](doc/plots/training_tt.png)

The plot shows lane 7's deskew and reference codes through one bring-up on the model at tt with the real logic, made by `benches/training/plot_training.py` from the committed `model/params/tt.txt`: the reference sweep at eight coarse deskew codes, the kept phase, the deskew refinement, and the word alignment.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the project's nfet and pfet symbols |
| `spice/` | hand-written SPICE levels above the leaf cells, and the generated channel |
| `channel/` | channel fit and plot scripts |
| `rtl/` | the logic's TX and RX halves |
| `model/` | the real-number model and its generated parameter files |
| `benches/` | ngspice benches, one folder a block, the lane, TX, duty, offset, model and logic benches |
| `tools/` | netlisting, the ngspice runner, the measurement code, the sign-off time table and the logic's block synthesis |
| `tests/` | known-answer tests, with their inputs in `tests/cases/` |
| `doc/` | design review, logic and model guides, measurement definitions, datasheet, design notes and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
