Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row below is a case
they showed failing, its severity, the fix taken into the plan, and the test or run that covers it. Rows
whose test is marked *not built yet* stand in ``signoff/pending`` under a key without a colon until the
part they guard lands. Rows R11 to R15 come from the review of the plan as it was revised after the
first transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PRBS7 has period 127, prime to 16, so every 16-bit framing of it is a word that was sent and a
       self-synchronising checker finds no error at any of the 16 shifts.
     - Blocks latency and the logic bench
     - The TX sends 0x00FF during alignment, whose 16 rotations differ, and the RX takes the one shift
       that reproduces it.
     - Logic bench (``benches/logic``), cases ``r1_shift0`` to ``r1_shift15``, which check the data
       words after alignment.
   * - R2
     - A 6-bit reference DAC ended at 220 mV, below the lowest 1 at ff, so most slicers ended bring-up in
       FAIL.
     - Blocks PRBS at every corner
     - A 7-bit DAC from 0 to 445 mV in 3.5 mV steps, and the clipped-window test only at the kept phase.
     - ``benches/offset`` prints the DAC's largest step and top level at every corner. The model bench
       (``benches/model``) trains all 32 slicers of a mismatch draw (seed 2026) without FAIL.
   * - R3
     - A 70 ps deskew range at ff holds no whole eye, so the refined phase centres early.
     - Degrades margin
     - At least 110 ps at ff with a 7-bit code, and refinement on a range that touches neither end.
     - ``benches/deskew_line`` prints range and step at every corner. The model bench asserts that every
       refined deskew range touches neither code 0 nor code 127. The line reaches 77 ps at ff, short of
       110 ps, because a longer line breaks the 4 ps step at ss, so a fixed clock delay ahead of the line
       (``clock_delay``) puts the eye centre near the middle of the ff range instead.
   * - R4
     - A deskew jump of about 40 codes removes more delay than half a clock period, so a pulse is
       swallowed and the lane divider slips.
     - Blocks bring-up
     - The code moves one step per word clock, and the FIFO absorbs any lane divider phase.
     - An assertion on every deskew code change in ``rtl/deskew_search.sv``, and a jump count in every
       logic bench case. The transistor walk (``benches/deskew_walk``, ``make deskew-walk``) across the
       three upper code-bit carries lost 24 clock pulses at ss and none at ff on the 32-stage line, and
       12 at ss on the 48-stage line. With the clock divider rebuilt in commit f3b2500, which keeps every
       pulse for CK high times of 28.8 to 93.9 ps at ss, the walk at ss loses no pulse while CK stays
       high for up to 86.4 ps (run ``build/divider/walk_ss``, schematic; one pulse with the divider
       before it). The walk now drives the lane through ``rx_clock`` from the clock pad, starting from the
       duty bench's settled nodes. At ss the whole walk from code 0 to 127 and back loses no pulse, and CK
       stays high for 48.2 to 72.7 ps after every carry, 16.2 ps inside the lane divider's kept window of
       32 to 92 ps (run ``build/walkwork/walk_whole_ss``, schematic). The walk fails on a lost or added
       pulse and on a margin under 5 ps.
   * - R5
     - The eye-height budget did not add up, and the follower's high level was taken at 0.7 V.
     - Blocks the slicer eye height
     - A high level of at least 260 mV at the RX pad at ss from a 28 to 45 ohm source, and aggressors at
       the victim's swing with edges half a UI away.
     - The ``tx`` bench prints the high level and source impedance at every corner. The ``lane`` bench
       runs half of its PRBS runs with aggressor edges half a UI from the victim's.
   * - R6
     - A clock duty error doubles into even/odd distortion, the driver was missing from the budget, and
       the follower shortens every high bit.
     - Blocks the driver distortion row
     - Distortion is the mean even minus mean odd bit width over PRBS with both polarities, the clock
       buffer's duty error is at most 1 ps, and the up chain is skewed.
     - Known-answer tests of ``lanemeasure.pwd`` (``tests/test_lanemeasure.py``). The ``tx`` bench
       measures it at every corner. The per-seed test is the ``tx_mismatch`` bench
       (``benches/tx_mismatch``, known-answer tests in ``tests/test_tx_mismatch.py``), with 10 mV sigma
       on every device from the clock buffer and retimer to the pad over 20 fixed seeds. Its worst
       distortion was 5.90 ps at tt (sigma 1.90 ps) and 8.11 ps at ss (sigma 2.48 ps), set mostly by
       the threshold difference of the selector's two clock switches (runs ``build/mismatch/tt`` and
       ``build/mismatch/ss``, schematic). With two local inverters ahead of the selector's coupling
       capacitors it is 4.06 ps at tt (sigma 1.63 ps) and 6.07 ps at ss (sigma 2.37 ps), still above
       the 4 ps limit of the project's row ``driver_pwd_mismatch`` (runs ``build/selector/a3_mm_tt``
       and ``a3_mm_ss``), so this stays open, as the design note *TX selector: clock switch mismatch
       sets the distortion* shows.
   * - R7
     - 500 planned lane bits against the 1000 that the limits require.
     - Blocks the bit count row
     - 1024 compared bits per corner in two parallel runs of 512 with their own seeds, start-up bits
       not counted.
     - The ``lane`` bench prints ``bits_compared``, ``bits_simulated``, ``simulated_per_compared_bit``,
       ``cpu_s`` and ``cpu_s_per_compared_bit``. ``make bench`` runs it at tt.
   * - R8
     - Deserialiser data met the common 2 GHz edge with 30 ps of hold, and latency was not counted
       stage by stage.
     - Blocks latency
     - A two-entry FIFO per lane with pointers started half apart, and alignment by divider slip, FIFO
       pairing and a one-bit shift.
     - The model bench prints ``latency_word_clocks``, the worst over the 16 alignment offsets, which
       cover every TX and RX divider phase. ``benches/rx_deserialiser/check_bytes.py`` prints the deserialiser outputs'
       valid window around the 2 GHz edge (known-answer tests in ``tests/test_check_bytes.py``).
   * - R9
     - The TX clock distribution was left out of the energy budget, and one data lane charged with the
       whole clock path reaches 1.5 pJ/bit.
     - Blocks energy
     - Energy per bit is the link's: the data lane plus one sixteenth of the clock lane and shared clock
       path, whose blocks drive the loads of all seventeen lanes, the TX 4 and 2 GHz clocks those of
       the sixteen data lanes on their own spines.
     - The ``lane`` bench prints ``energy_pj_per_bit`` and the fully charged figure.
       ``tests/test_lanemeasure.py`` checks the sum against a hand-computed answer.
   * - R10
     - One zero word before idle does not reach the driver, so a driver can rest high through idle.
     - Idle power only
     - Zero words are sent until zeros reach every driver.
     - The logic bench's ``idle_resume`` case and the model bench's idle case check that every driver
       rests low while the lane clocks are gated.
   * - S1
     - Three divider slips and a 60 ps deskew move eat the two-entry FIFO's margin, and the framing word
       hides it because each entry is rewritten with the same byte.
     - Blocks latency and the logic bench
     - After the last slip, measure the write-to-read phase and restart the pointers half a period apart.
     - Logic bench cases ``s1_phase0`` to ``s1_phase7``: every common divider phase, all four lane
       divider phases and slip counts of 0 to 3, with the model's delays.
   * - S2
     - The clock path to the slicers carries about 200 ps of CMOS delay that the data path lacks, so
       training cold at high supply and running hot at low supply moves the sampling point out of the
       eye, and nothing in ACTIVE corrects it.
     - Blocks error-free operation over supply and temperature
     - Re-centre the deskew code by single steps in ACTIVE during scheduled PRBS slots.
     - Model bench ramp case at ss (project row ``model_ramp_failures``), which trains on ff parameters
       extracted in the same command and then moves every delay to the ss ones in ACTIVE. The clock delays are absolute, so
       the ramp carries the clock path's whole drift, and the tracking wraps to the neighbouring eye
       inside a slot when the line runs out. Logic bench cases ``r12_tracking_wrap_later`` and
       ``r12_tracking_wrap_earlier`` drift the RX clock by 110 ps each way. Where the neighbouring eye is
       clipped by the short line at ff, training and a slot alike keep the wider of the two eyes. Case
       ``r12_tracking_short_line`` drifts a line of about 1.2 UI where no neighbouring eye fits whole,
       and case ``bring_up_short_line`` trains on that line where both eyes are clipped.
   * - S3
     - The bring-up sequencer has no way to tell the transmitter on the other chiplet to change pattern,
       idle or wake.
     - Blocks bring-up between two chiplets
     - Split the sequencer into TX and RX halves joined by defined sideband signals, synchronised into
       each word clock.
     - Logic bench cases ``s3_sideband_0_0``, ``0_8``, ``8_0``, ``8_8`` and ``3_6``, with the TX and RX
       halves as separate instances and the sideband delayed by that many word clocks each way.
   * - S4
     - Aggressor edges half a UI from the victim's hide crosstalk at the victim's crossings, where
       aligned aggressors take about 0.1 UI from the eye width.
     - Degrades the eye width row
     - Half of the lane runs use aligned aggressor edges, and the lane reports the smallest height and
       width over both phases. The clock trace's neighbours are driven the same way.
     - The ``lane`` bench (run 0 at half a UI, run 1 aligned).
   * - S5
     - Lanes can enter ACTIVE one word clock apart, and a per-lane PRBS check accepts any delay.
     - Blocks lane-to-lane alignment
     - After word alignment, send one marker word on all lanes in the same word clock and delay the
       early lanes by one word.
     - Logic bench cases ``s5_lanes_seed11``, ``23`` and ``37``, with lane lags of up to 0.9 word and
       random lane divider phases, checking the data words of every lane.
   * - R11
     - Writes and reads both come every 500 ps, so a FIFO restart after the framing was chosen moves the
       reads by a whole entry and joins halves of two words.
     - Blocks bring-up
     - Restart the pointers after every slip and every deskew move during training, and choose the entry
       pairs and the one-bit shift only after the last restart.
     - Logic bench cases ``s1_phase0`` to ``s1_phase7``, which make 288 restarts whose spacing before the
       restart was 0 to 250 ps, and check the data words after the marker. Every case fails a restart whose
       first read comes more than 25 ps outside 250 to 750 ps after its write (planted fault
       ``fifo_restart_wrong_entry``).
   * - R12
     - A tracking slot stopped user data for 70 to 150 word clocks, so words were lost or late.
     - Blocks latency in ACTIVE
     - The TX half drops ``user_ready`` for the slot, so no word is accepted during it.
     - Logic bench case ``r12_tracking_slots`` (at least three slots, no word lost), and the model's ramp
       from ff to ss delays (row ``model_ramp_failures``), which checks every accepted word for loss,
       corruption and a latency over 5 word clocks.
   * - R13
     - Acting on the sideband acknowledge fails at one end of the delay range.
     - Blocks bring-up
     - Arm the framing and marker detectors at the request, and discard five word clocks after each
       acknowledge.
     - Logic bench cases ``s3_sideband_*``, sideband delays of 0 to 8 word clocks each way.
   * - R14
     - The idle gate stopped the slicer clock pins that the duty loop senses, so wake started from the
       uncorrected duty.
     - Blocks wake
     - The slicer clock pins keep running in idle, and each slicer is gated by an enable device in its
       tail.
     - The ``duty`` bench prints CK high time settled with the slicer enable low and over the first
       cycles after it rises. The model's wake case takes the CK high time from the duty loop.
   * - R15
     - The duty loop's settling would add thousands of bit times of start-up to every lane run.
     - Blocks CI time
     - Each lane run starts every slow node of the RX clock path (the loop, the receiver's bias and
       coupling, the clock path's own nodes) from the duty bench's settle deck at the same corner and
       deskew code in the same command.
     - The ``lane`` bench prints ``ck_high_at_start_ps`` (project row ``lane_ck_high_at_start``),
       ``bits_simulated``, ``simulated_per_compared_bit`` and ``bits_compared``.

Rows C1 to C7, C14 and C15 come from the review of the built lane after the corners work, and rows C23 to
C26 from the review that followed it. A row whose fix is not yet in the tree stands in ``signoff/pending``
under a key without a colon.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The reference sweep read a DAC settling in 4.6 to 8.5 ns, one code every 4 ns.
     - Fails bring-up on ordinary mismatch
     - Held end codes, sweeps up and down, four edges averaged.
     - Model search cases (``model_search_draws_wrong``, ``model_reference_bias``), offset bench.
   * - C2
     - One-device shifts of 10 mV at ss move the RX duty loop's input by about 10 mV each for its pair,
       mirror and load, and no run had put mismatch on the loop.
     - Degrades CK duty margin
     - The loop's first stage is sixteen parallel copies of each pair, mirror and load device, on source
       resistors that keep the loop from ringing and the mirror at the second stage's balance. The model
       draws each lane's odd-sample skew from the solved spread.
     - The ``rx_clock_mismatch`` bench (project row ``duty_ck_high_error_mismatch``, 20 seeds at tt and
       ss, 10 mV sigma on every device from the clock receiver to the slicer pins) solves each seed's loop
       offset as operating points, turns it into picoseconds by the loop's measured gain and checks the
       seed of largest offset in a transient. The worst seed was 2.95 ps at tt and 3.42 ps at ss with the
       earlier loop, and 1.18 and 1.32 ps now (runs ``build/rxm/base_*`` and ``final_*``, schematic).
       Planted fault ``duty_loop_single_devices``.
   * - C3
     - No level places the TX clock gate, so idle gates no clock in transistors.
     - Blocks idle and the wake row's settling figure
     - Not yet in the tree. A gate on CK and on CKB of each TX data lane, with two gates tied open in the
       forwarded-clock lane to keep its delay, was built and met every row it was run on except the TX
       mismatch row, whose worst seed at ss rose to 4.99 ps against 4.
     - ``signoff/pending`` (``cell_clock_gate_placement``).
   * - C4
     - The selector's peaking inductor was sized from 3.6 fF, and its Q resistor followed the resistor
       spread.
     - Departs from the specified circuit
     - The inductor is 116 pH, sized from ro = 154.9 ohm and C = 9.64 fF at the tt operating point, and
       its Q resistor scales with the inductor, so Q is 10 at every corner.
     - The selector's peaking deck prints the drawn-to-required ratio (1.003 at tt), and
       ``tests/test_tx_selector_peaking.py`` fails outside 10 % (0.372 on the earlier cell).
   * - C5
     - The selector eye was measured differentially, while each pre-driver chain decides at its own
       single-ended trip point.
     - Degrades the selector eye row's margin
     - The row takes the worst eye that either chain sees at its own trip point, measured by a DC deck of
       the pre-driver in the same command. The down chain's trip point moves from 0.426 to 0.394 V at ss
       and its second inverter is re-skewed.
     - The ``tx`` bench (row ``selector_eye_width``), 0.832 to 0.866 UI at ss (runs ``build/sel/base_ss``
       and ``final_ss``, schematic), and ``tests/test_trip_eye.py``. The re-skewed chain moved the TX
       mismatch row's worst seed at ss from 3.62 to 3.95 ps (row C14).
   * - C6
     - With doubled wire loads the RX spine driver's slow edges cut the tap's high time until the deskew
       line passes no clock.
     - Fails the stretch row, adds jitter
     - Not yet in the tree. A clock receiver with its spine driver, buffer and squarer twice as wide keeps
       380 mV and 51 ps of high time at the tap at ss with doubled wire loads, but the lane there made 1
       error in 128 bits.
     - ``signoff/pending`` (``stretch_eye_height_wire2x``).
   * - C7
     - The deskew walk ran on a clean clock, and the carry from code 63 to 64 switched 52 plates at once.
     - Leaves review case R4 unproven
     - The walk runs through ``rx_clock``. The line's two upper code bits select three 12-plate segments
       through a static decoder in the cell, the plates are interleaved, and gate resistors spread each
       switching over about two clock periods, so no code step switches more than 28 plates.
     - ``tests/test_deskew_switching.py`` reads 28 plates on the line (52 on the earlier one), and the walk
       prints ``ck_high_window_margin_ps``, 15.9 ps at ss on its default carries (row R4).
   * - C14
     - The distortion over mismatch is led by the shared TX clock buffer, and ff was never run.
     - Misses the project's 4 ps row
     - The mismatch bench centres the driver's start on its crossings, because at ff seed 10 had its
       crossings a third of a UI early and gave no figure. Two duty loops around the clock buffer were
       tried and not placed: a loop like the RX one raised the buffer's error from 1.48 to 2.34 ps rms,
       and a chopped loop cut its sigma to 0.44 to 0.77 ps but left a worst seed of 3.06 ps at ff.
     - ``tx_mismatch`` at tt, ss and ff, worst 2.49, 3.62 and 1.80 ps before the pre-driver change of
       row C5 (runs ``build/txmm/mm_*``, schematic), and 2.69 and 3.95 ps at tt and ss after it in the
       clean-clone run of commit 1c46a2d, which leaves 0.05 ps to the 4 ps row at ss. Known-answer case
       ``odd_late_1ps_slow_settling``.
   * - C15
     - The RX logic mapped to about 52,000 ASAP7 cells as one block, which the flow could not route within
       CI.
     - The flow would not fit CI
     - The RX half is a lane block, placed sixteen times, and a common block, so the flow runs on three
       blocks: ``coulane_tx`` (4,942 cells), ``rx_lane`` (4,558) and ``rx_common`` (5,010), each routed
       with no violation left.
     - The ``flow`` bench (project rows ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast``,
       ``flow_hold_fast`` and ``flow_route_violations``) prints each block's cells, slacks, violations
       and CPU time. The hold and routing rows are met; both setup rows miss at the lane FIFO crossing
       and stay in ``signoff/pending`` (``doc/notes/flow-timing.md``). Planted fault
       ``flow_gearbox_hold_multicycle``.
   * - C23
     - The RX duty rows time CK's own high pulse, but the odd slicer fires on CKB's rise, which comes about
       2.6 ps after CK falls with nominal devices.
     - Hides about 1.9 ps of odd-sample skew and its spread from every duty row
     - Not built yet. Time CK rise to CKB rise (or each slicer's internal clock) in the duty, lane and RX
       clock mismatch benches, balance the phase splitter's two paths, and give the model this skew.
     - ``signoff/pending`` (``review_C23``).
   * - C24
     - The extraction settles the rebuilt duty loop for 3 ns from zero charge where it needs about 6.5 ns
       at ss, so the model's odd slicers sample about 6 ps early at ss.
     - Moves the model's width agreement at ss to 19.4 % against 20
     - Not built yet. Start the extraction's loop from the settled nodes of the lane's settle deck, fail
       an extraction whose loop has not settled, and re-measure the lane's warm-up words.
     - ``signoff/pending`` (``review_C24``).
   * - C25
     - The TX distortion over mismatch meets its 4 ps row on the draw. With a mean of -0.30 ps and a sigma
       of 1.92 ps at ss, twenty fresh seeds all pass with a chance of about 0.45.
     - The project row and the clock gate's placement rest on luck
     - Not built yet. Cut the clock buffer's share with the chopped duty loop, then place the gate, and
       hold the absolute mean plus three sigma within 4 ps.
     - ``signoff/pending`` (``review_C25``).
   * - C26
     - The extraction keeps two ff warm-up words because of parameter moves below each figure's
       resolution, judged by relative thresholds on figures near zero.
     - Costs CI time
     - Not built yet. Compare parameters with absolute tolerances and drop the words.
     - ``signoff/pending`` (``review_C26``).
