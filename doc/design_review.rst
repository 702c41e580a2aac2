Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row below is a case
they showed failing, its severity, the fix taken into the plan, and the test or run that covers it. Rows
whose test is marked *not built yet* stand in ``signoff/pending`` under a key without a colon until the
part they guard lands.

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
     - Logic bench, a case for each of the 16 start shifts (not built yet)
   * - R2
     - A 6-bit reference DAC ended at 220 mV, below the lowest 1 at ff, so most slicers ended bring-up in
       FAIL.
     - Blocks PRBS at every corner
     - A 7-bit DAC from 0 to 445 mV in 3.5 mV steps, and the clipped-window test only at the kept phase.
     - ``benches/reference_dac`` prints the step and top level at every corner. The model bench training
       all 32 slicers is not built yet.
   * - R3
     - A 70 ps deskew range at ff holds no whole eye, so the refined phase centres early.
     - Degrades margin
     - At least 110 ps at ff with a 7-bit code, and refinement on a range that touches neither end.
     - ``benches/deskew_line`` prints range and step at every corner. The model assertion is not built
       yet.
   * - R4
     - A deskew jump of about 40 codes removes more delay than half a clock period, so a pulse is
       swallowed and the lane divider slips.
     - Blocks bring-up
     - The code moves one step per word clock, and the FIFO absorbs any lane divider phase.
     - Logic assertion on every code change (not built yet). Deskew walk run with pulse count (not built
       yet).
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
       measures it at every corner. The mismatch run per seed is not built yet.
   * - R7
     - 500 planned lane bits against the 1000 that the limits require.
     - Blocks the bit count row
     - At least 1016 compared bits per corner in four parallel runs with their own seeds, start-up bits
       not counted.
     - The ``lane`` bench prints ``bits_compared`` and its wall time.
   * - R8
     - Deserialiser data met the common 2 GHz edge with 30 ps of hold, and latency was not counted
       stage by stage.
     - Blocks latency
     - A two-entry FIFO per lane with pointers started half apart, and alignment by divider slip, FIFO
       pairing and a one-bit shift.
     - Model latency over all alignment offsets and divider phases (not built yet).
   * - R9
     - The TX clock distribution was left out of the energy budget, and one data lane charged with the
       whole clock path reaches 1.5 pJ/bit.
     - Blocks energy
     - Energy per bit is the link's: the data lane plus one sixteenth of the clock lane and shared clock
       path, whose blocks drive the loads of all seventeen lanes.
     - The ``lane`` bench prints ``energy_pj_per_bit`` and the fully charged figure.
       ``tests/test_lanemeasure.py`` checks the sum against a hand-computed answer.
   * - R10
     - One zero word before idle does not reach the driver, so a driver can rest high through idle.
     - Idle power only
     - Zero words are sent until zeros reach every driver.
     - Model idle case (not built yet).
   * - S1
     - Three divider slips and a 60 ps deskew move eat the two-entry FIFO's margin, and the framing word
       hides it because each entry is rewritten with the same byte.
     - Blocks latency and the logic bench
     - After the last slip, measure the write-to-read phase and restart the pointers half a period apart.
     - Logic bench over every divider start phase and slip count with real delays (not built yet).
   * - S2
     - The clock path to the slicers carries about 200 ps of CMOS delay that the data path lacks, so
       training cold at high supply and running hot at low supply moves the sampling point out of the
       eye, and nothing in ACTIVE corrects it.
     - Blocks error-free operation over supply and temperature
     - Re-centre the deskew code by single steps in ACTIVE during scheduled PRBS slots.
     - Model case that trains at ff and runs at ss (not built yet).
   * - S3
     - The bring-up sequencer has no way to tell the transmitter on the other chiplet to change pattern,
       idle or wake.
     - Blocks bring-up between two chiplets
     - Split the sequencer into TX and RX halves joined by defined sideband signals, synchronised into
       each word clock.
     - Logic bench with two instances and delayed sidebands (not built yet).
   * - S4
     - Aggressor edges half a UI from the victim's hide crosstalk at the victim's crossings, where
       aligned aggressors take about 0.1 UI from the eye width.
     - Degrades the eye width row
     - Half of the lane runs use aligned aggressor edges, and the lane reports the smallest height and
       width over both phases. The clock trace's neighbours are driven the same way.
     - The ``lane`` bench (runs 0 and 2 at half a UI, runs 1 and 3 aligned).
   * - S5
     - Lanes can enter ACTIVE one word clock apart, and a per-lane PRBS check accepts any delay.
     - Blocks lane-to-lane alignment
     - After word alignment, send one marker word on all lanes in the same word clock and delay the
       early lanes by one word.
     - Logic bench over all divider start phases, checking the latest lane's latency (not built yet).
