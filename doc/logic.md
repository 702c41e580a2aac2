# coulane logic

The logic is split into a TX half (`rtl/coulane_tx.sv`) and an RX half (`rtl/coulane_rx.sv`), because the transmitter and the receiver of one direction sit on different chiplets. The RX half runs the bring-up and tells the TX half what to send over an 8-bit sideband. Both halves run on their own 1 GHz word clock and 2 GHz clock, and each RX lane also writes its FIFO on its own 2 GHz lane clock. Reset is asserted asynchronously and released by a two-flop synchroniser in every clock domain.

Bit 0 of every byte and word is sent first and received first. Bit 0 of every received byte comes from the even slicer (CK), bit 1 from the odd slicer (CKB).

## Data path

The TX half chooses one 16-bit word a lane in every word clock. The 2 GHz stage takes the low byte on the 2 GHz edge that coincides with the word clock edge and sends the high byte from the edge in the middle of the word. It finds the middle edge by sampling the word clock on the falling edge of the 2 GHz clock, where the word clock never moves. The word is not registered on the word clock before the 2 GHz stage, because that register would hold every word back half a word clock. The path from the user interface and the word clock flops to the 2 GHz flops is an ordinary path of one word clock, because both clocks come from one divider and their rising edges coincide.

Each RX lane writes its deserialiser byte into a two-entry FIFO on the rising edge of its lane clock. The RX half reads it on the common 2 GHz clock. The byte being read and the three read before it form a 32-bit window, which the word clock takes on its own edge, so the RX output register takes a word on the word clock edge at which its last byte is read. The aligned word is the 16 bits of the window at the chosen offset, delayed by one word where the lane arrives early. Offset 16 (the newest two bytes) and offset 15 (one bit of the older byte, the one-bit shift) are the fastest. Offsets 8 and 7 are taken where the word's last byte is read in the middle of a word, and that word waits half a word clock for the word clock edge.

Latency is counted from the TX word clock edge that accepts a word to the RX word clock edge at which `user_valid` is first seen high with it. A word can only leave on an RX word clock edge, and the phase of the RX word clock against the TX's is arbitrary, so the latency of one link can differ from that of another by up to one word clock. The model bench gives the worst over the eight TX divider phases.

The FIFO restart samples the write pointer on both edges of the read clock. A write seen between the two samples was made 0 to 250 ps before the rising edge. The read pointer is then set so that 250 to 750 ps separate each write from its read. A restart moves the read pointer only where the spacing had left that window, and every such move relocks the lane's PRBS checkers.

A few registers exist for the routed blocks' timing (`flow/`, [notes/flow-timing.md](notes/flow-timing.md)), and none moves a user word. The TX registers the gearbox's load strobe on the 2 GHz rising edge from the middle flag of the cycle before. Each RX lane takes the middle flag from `rx_common` on the falling edge a cycle after its launch. It takes each FIFO restart from a flop a word clock after its request, and it searches for the framing word in the window of the word before. Each lane hands its register to `rx_common` from a read register, so a register read still returns its data one word clock after the address.

## Bring-up

The sequencer in the RX half steps through the states below. Every waiting state has a time-out, and a time-out ends in FAIL with its cause in the status register.

1. The RX asks for PRBS7 on every lane. Each lane has its own seed.
2. For each of eight coarse deskew codes (8, 24, ... 120, visited from the middle of the range outwards, and spread over the whole code range because the logic does not know how many codes make one UI at the corner), every lane walks to the code one step per word clock, and its FIFO is restarted after every step. Each slicer's PRBS checker then locks, stepping that slicer's reference by 8 codes until it does. Both references of every slicer then sweep all 128 codes up and then down again, and each slicer records its longest run of error-free codes in each direction. Each sweep starts on its end code held for 64 word clocks, so that the reference DAC (a time constant of 4.6 to 8.5 ns) has settled there. While the codes move, the DAC trails them by one to two codes, so the run found going up lies that much above the settled window and the run found going down as far below it. The coarse phase whose lower window of the two slicers is tallest, counting both directions, is kept for each lane. Among equal windows the phase visited first, nearest the middle, is kept.
3. Each reference is set to the mean of the four ends of its two runs at the kept phase, rounded to the nearest code, where the DAC's lag cancels. A window that is empty in either direction, or that starts at code 0 going up or at code 127 going down, ends bring-up in FAIL with that lane and slicer flagged.
4. Each lane walks its deskew code down and up from the kept phase until errors appear, and centres the code in the error-free range. Where the range ends at code 0 or code 127, the lane goes on to the neighbouring eye, takes its edge after four clean codes in a row, and centres on that eye. A neighbouring eye less than half as wide as the clipped one is passed over. Where the neighbouring eye is clipped at the other end too, the lane keeps whichever of the two has more error-free codes inside the range and centres on that part. This happens where the line covers less than one UI more than the eye, as at ff and at ff hot at the low supply (`doc/crossed-corners.md`), and it samples the kept eye off its centre by half of what the end cuts off. Only a range that spans the whole line ends in FAIL, since it means the checks saw no error at any code.
5. The RX asks for the framing word 0x00FF. Each lane slips its divider until the word starts at bit 0 or bit 7 of a byte (at most three slips), restarting its FIFO after every slip, and takes the latest offset that holds the word.
6. The RX asks for one marker word (0x5CA3) on all lanes in one word clock. Lanes that see it one word early are delayed by one word. A lane two or more words early ends in FAIL.
7. The RX asks for PRBS7 again and checks it on the aligned words for 64 word clocks. Any error ends in FAIL.
8. The RX asks for data, and the link is ACTIVE.

Each slicer has its own checker. The bits of one slicer are every other bit of the stream, which is the same PRBS shifted, so a checker that locks on two clean words and then runs free attributes every error exactly to its slicer.

With the default settings the sweeps take 8 x (2 x 128 x 4 + 2 x 64) = 9,216 word clocks. The logic bench prints the whole bring-up time as `bring_up_word_clocks`.

A FIFO restart follows every slip and every deskew move up to the word alignment. After it, only a slot that wraps restarts the FIFOs, and that slot aligns the words and lanes again, so a chosen framing is never moved without a new alignment.

### Requests over the sideband

Every request changes the pattern, idle and slot bits first and toggles the request bit one word clock later. The TX half acts on a toggle seen through its two-flop synchroniser and acknowledges by copying the request bit back once the new pattern goes out. The RX half arms its marker detectors when it sends a request, so a marker that arrives before the acknowledge is not lost. After each acknowledge it discards five word clocks of words before it counts errors.

The TX sends one marker word on every change into or out of data. The RX delivers words from the one after the marker that starts data up to the one before the marker that ends it, so no word is lost or repeated whatever the sideband delay. The TX half drops `user_ready` one word clock before that marker.

| Signal | Bit | Direction | Meaning |
|---|---|---|---|
| pattern | sideband_out[2:0] of RX | RX to TX | 0 data, 1 PRBS7, 2 PRBS31, 3 framing 0x00FF, 4 one marker word then framing, 5 zeros |
| idle | sideband_out[3] of RX | RX to TX | high asks for idle, low for wake |
| slot | sideband_out[4] of RX | RX to TX | high during a tracking slot |
| request | sideband_out[7] of RX | RX to TX | toggles once for each request |
| acknowledge | sideband_out[0] of TX | TX to RX | equals request once the request has been served |
| gated | sideband_out[1] of TX | TX to RX | high while the lane clocks are gated |

## ACTIVE, tracking slots and test patterns

In ACTIVE the TX accepts a word in every word clock with `user_valid` and `user_ready` high, and the RX delivers each word with `user_valid` high, one word a lane from the same TX word clock.

When the tracking interval is set, the RX asks for a slot each time the interval has passed. The TX drops `user_ready`, sends a marker and then PRBS7. The RX relocks its checkers and walks each deskew code one step per word clock to both edges of its error-free range and back to the centre. It then asks for data again. Each step of the walk settles and dwells as in bring-up (10 word clocks with the default settings), so a slot lasts about 11 word clocks for every code of the eye's width.

The clock path to the slicers is longer than the data path, so a slow drift of supply or temperature moves the eye against CK by more than the deskew line covers. A slot therefore wraps. Where a lane's error-free range touches code 0 or code 127, the lane scans on, one step per word clock, to the neighbouring copy of the eye (one UI away) and centres on it, exactly as step 4 of bring-up does. The slicers then sample the stream one bit earlier or later. Where any lane has changed eye, the slot goes on inside the same request for PRBS7 and `user_ready` stays low:

1. Every FIFO is restarted, and the RX waits the settling words.
2. The RX asks for the framing word and every lane aligns its word again (step 5 of bring-up).
3. The RX asks for one marker and aligns the lanes (step 6).
4. The RX asks for PRBS7, checks it for 64 word clocks (step 7) and then asks for data.

No accepted word is lost, because the TX accepts no word between the marker that ends data and the marker that starts it again. The latency can change by up to one UI at each wrap. A wrapping slot lasts a few hundred word clocks longer than a plain one. Where the new eye is clipped at the other end of the code range too, the lane keeps whichever of the two eyes has more error-free codes inside the range and centres on that part, as in training. This happens where the line covers less than one UI more than the eye, as at ff, and the eye is then kept until the neighbouring one is the wider. A lane that keeps its old eye has not wrapped. An error in the check ends in FAIL. The WRAPS register counts the slots that wrapped.

Writing a PRBS pattern into the RX control register runs that pattern in place of data and counts each slicer's errors. Writing 0 returns to data.

## Idle and wake

When `idle_request` rises in ACTIVE, the RX asks for idle. The TX sends a marker and then zero words until zeros have reached every driver (4 words by default), then drops every `lane_clock_enable` on a word boundary and acknowledges. The RX then drops `slicer_enable`. The dividers keep running, so the alignment survives, and every code register holds its value.

When `idle_request` falls, the RX raises `slicer_enable` and asks for data. The TX raises the clock enables on a word boundary, sends zero words for 12 word clocks while the selector bias settles, then a marker, then data.

## TX registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [7:0] | 4 | zero words sent before the lane clocks are gated |
| | | [15:8] | 12 | zero words sent after wake before the marker |
| 0x01 | STATUS | [2:0] | | pattern being sent |
| | | [5:3] | | state: 0 run, 1 marker, 2 flush, 3 gated, 4 wake |
| | | [6] | | user_ready |
| | | [7] | | lane clocks gated |
| 0x02 | ACCEPTED | [31:0] | 0 | words accepted from the user interface |
| 0x03 | SIDEBAND | [7:0] | | sideband in, after the synchroniser |
| | | [15:8] | | sideband out |

## RX registers

Lane registers take the lane number in the low four address bits. Each lane block holds its own lane registers and error counters. The common block raises `read_select` of the addressed lane, which drives the register chosen by address bits [5:4] onto `read_data` while every other lane drives zero. The common block registers the OR of the sixteen words.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] | 0 | write 1 to restart bring-up |
| | | [3:1] | 0 | test pattern in ACTIVE (0 data, 1 PRBS7, 2 PRBS31) |
| 0x01 | STATUS | [4:0] | | sequencer state (17 ACTIVE, 20 IDLE, 21 test, 22 FAIL) |
| | | [5] | | link_active |
| | | [6] | | link_failed |
| | | [10:7] | | failed lane |
| | | [11] | | failed slicer (0 even, 1 odd) |
| | | [15:12] | | failure cause (see below) |
| | | [31:16] | | tracking slots taken |
| 0x02 | SEARCH | [6:0] | 40 | first reference code tried for lock |
| | | [15:8] | 6 | settling words after a code change, and the sweep's checker lag |
| | | [23:16] | 4 | words for each code |
| | | [31:24] | 4 | words between lock steps |
| 0x03 | TIMING | [7:0] | 5 | words discarded after an acknowledge |
| | | [31:16] | 4096 | time-out of every waiting state, in word clocks |
| 0x04 | CHECK | [15:0] | 64 | words of the PRBS check before data |
| | | [31:16] | 0 | tracking interval in word clocks (0 turns tracking off) |
| 0x05 | BRING_UP | [31:0] | | word clocks from reset to the first ACTIVE |
| 0x06 | WRAPS | [15:0] | 0 | tracking slots in which a lane moved to the neighbouring eye |
| 0x10 + lane | LANE_CODES | [6:0] | | deskew code |
| | | [14:8] | | even reference code |
| | | [22:16] | | odd reference code |
| | | [26:24] | | kept coarse phase |
| | | [28:27] | | slips taken |
| | | [29] | | one-word lane delay |
| 0x20 + lane | LANE_ERRORS | [15:0] | | even slicer PRBS errors in the last check or test |
| | | [31:16] | | odd slicer PRBS errors |
| 0x30 + lane | LANE_RANGE | [6:0] | | low end of the error-free deskew range |
| | | [14:8] | | high end |
| | | [20:16] | | word offset in the window |

The failure causes are 1 acknowledge time-out, 2 deskew walk or sweep time-out, 3 reference window empty or clipped, 4 checker lock time-out, 5 refine time-out, 6 deskew range spans the whole line, 7 word alignment time-out, 8 marker time-out, 9 lane more than one word early, 10 PRBS check error and 11 no marker at the start of data.

Register reads return the data one word clock after the address. Writes take effect on the word clock with `reg_write` high.

## Blocks for place and route

The RX half is built from one common block (`rx_common`) and sixteen lane blocks (`rx_lane`), and the RX top (`coulane_rx`) contains nothing but these instances and their connections. Every lane block is the same module and does not know its own lane number, so one run of the flow serves all sixteen.

| Block | Module | Contains |
|---|---|---|
| TX half | coulane_tx | gearbox, PRBS generators, TX control and registers |
| RX lane | rx_lane | lane reset synchroniser, FIFO, word alignment, two PRBS checkers, reference and deskew searches, error counters, output word register, lane register read |
| RX common | rx_common | reset synchronisers, word phase, sideband synchroniser, sequencer, settings and link registers |

Most ports of both RX blocks belong to the word clock. The exceptions are listed below.

| Block | Ports | Timing |
|---|---|---|
| rx_lane | lane_clock_2g, lane_byte | lane clock (the FIFO write side) |
| rx_lane | clock_2g, middle | 2 GHz clock, with `middle` launched on its falling edge |
| rx_lane | reset | asynchronous, released through the lane's own synchroniser |
| rx_lane | word_reset, fast_reset | asynchronous assertion from the common block's synchronisers |
| rx_lane | read_select, read_field to read_data | combinational |
| rx_common | clock_2g, middle, fast_reset | 2 GHz clock |
| rx_common | sideband_in | asynchronous, taken by a two-flop synchroniser |

The register read path leaves the common block on `read_select` and `read_field`, passes through one lane block and returns on `read_data` to the read register, all within one word clock. The budget of each of the three parts must therefore be set in the block constraints.

`tools/synth_blocks.py` maps each block with Yosys to the RVT TT libraries of the asap7 platform (SIMPLE, INVBUF, AO, OA and SEQ) and prints its cell count. It also reads the RX top with both RX blocks as black boxes and fails where the top holds any other cell. The flow time is estimated from OpenROAD on asap7 with 8 cores, which routes 5,000 cells in 3 to 15 minutes and 20,000 cells in 8 to 40 minutes. The estimate is interpolated between these two points and takes the 5,000-cell time for smaller blocks. A block must stay below about 10,000 cells.

| Block | Cells | Flip-flops | Estimated flow time (min) |
|---|---|---|---|
| TX half | 4,374 | 988 | 3 to 15 |
| RX lane | 3,066 | 424 | 3 to 15 |
| RX common | 3,429 | 522 | 3 to 15 |

The RX half flattened maps to 51,717 cells, close to the 52,485 of sixteen lane blocks and one common block mapped apart. In the common block the sequencer takes 2,632 cells and the register block 868, because the lane registers and error counters sit in the lane blocks.

## Testbenches

`benches/logic/logic.py` builds `benches/logic/logic_tb.sv` around `model/coulane_model.sv` with Verilator and runs every case on model parameters that it extracts at tt in the same command. It also builds `benches/logic/reset_tb.sv` with Icarus, runs both halves from reset with the clocks running, and counts every output that shows an unknown bit. In every case the testbench also checks the first read after each FIFO restart, and counts a failed check where that read comes more than 25 ps outside 250 to 750 ps after its write. The 25 ps is the setup or hold time of the sampling flop (DFFHQNx1 in the kit's slow library), within which a write can be seen on either side of a read-clock edge. Once the link is up, it fails a lane whose refined deskew range touches code 0 or code 127 unless that range spans more of the model's deskew line than the line's span less one UI. Where a whole eye fits in the line, no part of an eye that an end cuts can be that wide, so a lane that kept a clipped eye there fails the check. The model testbench makes the same check. No planted case has been run to show that it fires. The bench prints `failures`, `cases`, `calibration_failure_flagged`, `idle_resume_errors` and `unknown_outputs`, and exits non-zero when a simulation cannot run.

| Case | What it shows |
|---|---|
| bring_up_data_prbs | bring-up of sixteen lanes, data words, PRBS7 and PRBS31 with zero errors, data again |
| calibration_failure | a slicer offset of +500 mV ends in FAIL with lane 5, even slicer flagged |
| calibration_failure_first | two failing slicers (lane 9 even, lane 3 odd) flag the first, lane 3 odd |
| idle_resume | 10 us idle, drivers rest low, wake, codes unchanged and no word wrong |
| r12_tracking_slots | tracking slots every 500 word clocks with no word lost or wrong |
| r12_tracking_wrap_later, r12_tracking_wrap_earlier | the RX clock delay moves by +110 ps or -110 ps over 24 us in ACTIVE, slots every 300 word clocks; at least one slot wraps, no word lost or wrong, no deskew code jump |
| r12_tracking_short_line | the deskew line shrunk to 0.55 of its length (about 1.2 UI, as at ff), so that no neighbouring eye fits whole, and the RX clock delay moved from +21 ps to +91 ps as in the wrap cases; at least one slot wraps, no word lost or wrong, no deskew code jump |
| bring_up_short_line | bring-up on the same shrunk line with the RX clock delay as extracted, where the eye that training starts in and its neighbour are both clipped by an end of the code range; the link must come up and deliver data words with none wrong |
| r1_shift0 to r1_shift15 | every start shift of the word boundary, data words checked |
| s1_phase0 to s1_phase7 | every common divider phase, every lane divider phase and spread lane skews, data words checked after the marker |
| s3_sideband_* | sideband delays of 0 to 8 word clocks each way |
| s5_lanes_seed* | lanes at random lags up to 0.9 word and random lane divider phases |
