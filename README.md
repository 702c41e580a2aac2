# coulane

coulane is a 16 Gb/s single-ended die-to-die lane for chiplets that sit side by side on an organic package. Sixteen data lanes and one forwarded 8 GHz half-rate clock cross a 15 mm, 50 ohm package trace. Each data lane moves one 16-bit word per 1 GHz word clock, and low latency is its first goal. It is designed on the ASAP7 predictive FinFET models at 0.7 V and simulated in ngspice. It is a pre-layout design: no analog block is drawn, and wire loads are estimated on every net.

The transistor slice is one data lane and the whole clock lane, both ends, with the shared clock buffers driving the loads of all seventeen lanes. The bring-up logic and the real-number model of all sixteen lanes are not built yet.

```
TX word (16 b, 1 GHz) -> RTL 16:8 (not built yet, bench sources stand in at its output flops)
  -> tx_serialiser: CMOS latch-mux 8:4 (2 GHz), 4:2 (4 GHz), retimer (8 GHz)
  -> tx_selector: tail-less CML 2:1 with internal peaking (8 GHz clock pair on coupling capacitors)
  -> tx_predriver (two inverters a side) -> tx_driver (N-over-N)
  -> pad 150 fF -> package_channel, 15 mm, two coupled aggressors -> pad 150 fF -> rx_termination 50 ohm
  -> two PMOS-input strongarm_slicer (CK, CKB), each against its own reference_dac
  -> rx_deserialiser 2:8 (lane divide by 2 and 4, slip) -> RTL 8:16 (not built yet)

tx_clocking (tx_clock_buffer, clock_divider x3) -> tx_clock_spine to 17 lanes
  -> tx_clock_lane: replica tx_selector sending 1010, tx_predriver, tx_driver
  -> identical channel -> rx_clock: rx_termination, clock_receiver, spine to 16 lanes, clock_divider x3
  -> per lane: deskew_line (7-bit code) -> phase_splitter -> CK, CKB
```

The selector is the technique that sets the design apart. It follows Lee, Ding and Cheng, "A 20-Gb/s 2-to-1 MUX and a 40-GHz VCO in 0.18-um CMOS Technology", section II: no tail source, a clock pair switched class-AB through coupling capacitors onto a resistor bias, and a series inductor between each clock transistor and its data pair, sized from the simulated resistance and capacitance of that node. The even/odd pulse-width distortion that a half-rate selector is known for (Zhang et al., "Design of a 10-Gb/s 0.18 um CMOS multiplexer with the integrated clock generation circuit", section 4) is measured at the driver output over PRBS.

## Results

Every figure below comes from ngspice on the schematics, with estimated wire loads and junction areas. None comes from a layout or from a model. The lane rows come from `benches/lane/lane.py` as `signoff run` ran it in CI on a clean clone, with all four parallel runs at each corner (two with aggressor edges half a UI from the victim's, two aligned): 1024 bits compared at tt and at ff. The TX rows come from `benches/tx/tx.py` (two PRBS7 runs of 160 bits each at every corner), and the deskew rows from `benches/deskew_line/deskew_line.spice` (all 128 codes), both in the same sign-off run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS bit errors through pads and channel | 0 | 0 of 1024 | 179 of 456 | 0 of 1024 |
| Eye height at the slicer input (mV) | at least 60 at ss | 175.1 | 156.9 | 182.5 |
| Eye width at the slicer input (UI) | at least 0.5 at ss | 0.721 | 0.747 | 0.706 |
| Selector output eye width into the pre-driver (UI) | at least 0.8 at ss | 0.994 | 0.995 | 0.994 |
| Even/odd pulse-width distortion at the driver output (ps) | at most 4 | 0.37 | 0.57 | 0.40 |
| Deskew range (ps) | at least 62.5 | 132 | 213 | 73 |
| Largest deskew step (ps) | at most 4 | 1.40 | 2.71 | 0.77 |
| Energy per bit of the link (pJ/bit) | at most 1.4 at tt | 0.24 | 0.20 | 0.30 |
| Energy per bit, whole clock path on one lane (pJ/bit) | | 0.85 | 0.72 | 1.03 |
| High level at the RX end of the channel (mV) | | 284 | 261 | 301 |
| Driver source impedance (ohm) | | 20.5 | 28.7 | 14.8 |

At ss the eye at the slicer input is open and the deskew centres CK on it, but the RX clock reaches the slicers with a high time of 39 ps of its 125 ps period, so the odd slicer samples at the edge of the eye and the lane divider misses pulses (`doc/notes/rx_clock-duty-at-ss.md`). The PRBS row at every corner therefore stays pending. The slicer offset after trim, latency, wake, and the model's agreement with the transistors need the logic and the model, which are not built yet. `signoff/pending` lists every open row with its reason.

At tt the lane's data lane draws 3.2 mW at both ends, the clock lane 3.7 mW and the shared TX clock path 6.8 mW. One lane run of 42 words (23 ns) takes about 25 minutes of one core when the machine is loaded, and the lane bench at one corner (a calibration run, then four runs in parallel) took 35 minutes of wall time in CI, where four corner settings ran side by side.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the development machines. Its configuration is `signoff/coulane.toml`, which includes the specification's locked limits in `signoff/coulane.limits.toml`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which also lists every part of the specification not built yet. CI prints that list.

## Getting started

You need ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default), Python 3.11 with numpy, and `signoff`. Then:

```
python3 -m pip install numpy scipy matplotlib pytest
make lane        # netlists every cell, then runs the lane at the typical corner (about 25 minutes on 8 cores)
make test        # netlists every cell, checks the channel fit, and runs the known-answer tests
```

`make lane CORNER=ss` runs another corner, `make tx` runs the TX bench, and `make signoff` runs the whole sign-off (36 to 40 minutes on 8 cores in CI, most of it the lane at four corner settings). `.ci/run` installs what it needs and runs `make test` and the whole sign-off.

## How the lane bench works

`benches/lane/lane.py` builds the lane deck from `spice/lane_slice.spice` and every leaf-cell netlist. The 8 GHz clock comes from a pulse source with 15 ps edges behind 100 ohm. The eight 2 Gb/s inputs come from PWL sources with 15 ps edges behind 500 ohm, changing 250 ps after each 2 GHz edge, which stands in for the RTL's output flops. The aggressors on both sides of the data trace and of the clock trace are PWL sources at the victim's own swing and 20 to 80 % edge time, behind 40 ohm, each with its own PRBS7 seed. The slice starts from zero charge with both references preset, and reset is held for the first nanosecond.

The reference and deskew codes are not yet the logic's. The bench finds them with a procedure of its own:

1. A calibration run sends PRBS7 with both references at code 37 and the deskew at code 64, with quiet aggressors.
2. The known-data eye at the slicer input gives the sampling instant and the threshold at its centre.
3. Two edges of the deskew line alone, at codes 0 and 127, give its mean step at the corner.
4. The deskew code moves the slicer clock's rising edge onto the eye centre (modulo one UI), and both references take the code nearest the threshold.

Four runs with their own PRBS7 seeds then run in parallel. Runs 0 and 2 place the aggressor edges half a UI from the victim's (the worst phase for height), and runs 1 and 3 align them (the worst phase for the crossings). Each compares 256 bits after six start-up words, 1024 in all, and the bench reports the errors, the smallest eye height and width at the slicer input over all runs, and the energy per bit. The measurements are defined in [doc/measurements.md](doc/measurements.md).

Energy per bit is the link's: the data lane at both ends plus one sixteenth of the clock lane, the TX clock buffer, dividers and spine, and the RX clock receiver, spine and common dividers, over 16 Gb/s. The bench also prints the figure with the whole clock path charged to this one lane.

![Eye at the slicer input at tt](doc/plots/eye_tt.png)

The plot is the slicer input of run 0 of the lane bench at tt (272 bits, aggressor edges half a UI away), made by `benches/lane/plot_eye.py`. The channel's loss and coupling are in `doc/plots/channel_loss.png`, made by `channel/plot_channel.py`.

A short run proves no low error rate. ngspice's devices are noiseless in a transient, so the lane bench's zero errors show a working data path over the bits it compared, and nothing about a bit-error ratio.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the project's nfet and pfet symbols |
| `spice/` | hand-written SPICE levels above the leaf cells, and the generated channel |
| `channel/` | channel fit and plot scripts |
| `benches/` | ngspice benches, one folder a block, and the lane and TX benches |
| `tools/` | netlisting, the ngspice runner and the measurement code |
| `tests/` | known-answer tests, with their inputs in `tests/cases/` |
| `doc/` | design review, measurement definitions, design notes and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
