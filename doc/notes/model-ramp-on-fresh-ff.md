# Model: ramp from ff parameters of the same run

The model bench at ss runs its ramp case from ff parameters that it extracts in the same command, instead of the committed `model/params/ff.txt`, which an earlier tree's extraction wrote. With the fresh ff parameters the ramp fails. The logic trains at ff in 6374 word clocks, but after 688 accepted words it accepts no more, and the link has left ACTIVE at the end of the run after three tracking slots (`signoff sim signoff/coulane.toml model --corner ss`, run `build/extract/model_ss`, model). The row `model_ramp_failures` then reads 1.

The ramp fails in the same way, after the same 688 words, with the ff and ss files of the extraction before its last cut (runs `build/extract/base_ff_stock` and `base_ss_stock`, ramp run `build/extract/ramp_head`), so the cut does not cause it. The same Verilator binary with the committed ff file and the ss file of the same run passes the ramp, with 52 slots, 6 of them wraps, and 14,139 words delivered, none wrong or lost (run `build/extract/ramp_a`). Against the committed file, the fresh ff file gives `rx_common_ps` 8.9 ps later (255.3 ps), `rx_ck_ps` 8.6 ps later (485.0 ps), `tx_latency_ps` 7.9 ps later, `selector_settle_ps` 1125 ps instead of 1250 ps, and other steps and levels.

The committed file passed the ramp with the fresh steps and levels, with the fresh TX delays and settling, and with the fresh deskew table, DAC levels, CK high time and offset spread, each group swapped in alone (runs `build/extract/ramp_mix_*`). With the four fresh clock delays alone, bring-up at ff ended in FAIL on lane 0's even slicer, because those delays no longer fit the committed deskew table, so that trial does not isolate the cause.

## Cause

The sequencer's trace shows that the link fails in its third tracking slot, which starts at word clock 9744, just before the ramp starts at 10 us, and ends in FAIL at word clock 11535 with cause 6 (deskew range touches an end). With the fresh ff file the logic trains with every lane's range at about 9 to 96, centred on code 52. During the slot the eye moves down by about 20 codes. On lanes 0, 5, 9 and 15 the range reaches code 0, so these lanes scan up for the neighbouring eye, which they find at codes 84 to 86 and which runs on past code 127. A new eye clipped at the far end ended the slot in FAIL, although the old eye still had 76 error-free codes inside the range. The other twelve lanes stopped at code 1 or 2 (runs `build/ramp/dbg/fresh`, a copy of the model testbench with a trace of the sequencer state and lane codes, and `signoff sim signoff/coulane.toml model --corner ss`, run `build/ramp/model_ss`, model).

At ff the deskew line covers 77.9 ps, about 1.25 UI, so an eye of about 85 codes and its neighbour 102 codes away cannot both fit, and a lane that wraps near ff always finds its new eye clipped. With the committed ff file the eye trained 5 codes higher and narrower (14 to 92), reached code 0 only in the fourth slot at 12.5 us, when the ramp had already lengthened the line, and its neighbouring eye then lay whole at codes 70 to 117. The clock delays of the fresh file only decide which slot first reaches code 0.

## Fix

In a tracking slot, a lane whose neighbouring eye is clipped at the other end of the code range now keeps whichever of the two eyes has more error-free codes inside the range and centres on that part (`keep_wider` of the deskew search, driven by the slot's hop). A lane that keeps its old eye reports no hop, so the slot ends without a FIFO restart when no other lane wrapped. Training is unchanged, so bring-up still fails where a refined range touches an end.

The model ramp from the fresh ff and ss files of run `build/ramp/model_ss` now takes 52 slots, 5 of which wrap, and delivers 14,139 words with none wrong, lost or extra, at a worst latency of 4.118 word clocks (run `build/ramp/ramp_fix/fresh`, the model testbench with the fixed logic run directly with `+params` and `+params_end`, model). The model bench at ss on the fixed logic (`signoff sim signoff/coulane.toml model --corner ss`, run `build/ramp/model_ss_fix`, model) gives `model_ramp_failures` 0 with the same figures. From the committed ff file with the same ss file it takes 52 slots with 6 wraps and delivers 14,139 words with none wrong, lost or extra, at 4.118 word clocks, as before the fix (run `build/ramp/ramp_fix/committed`, model). The logic bench case r12_tracking_short_line shrinks the deskew line at tt to 0.55 of its length, about 1.2 UI, so that no neighbouring eye fits whole, and moves the RX clock delay from 21 ps to 91 ps later than extracted over 24 us in ACTIVE. Before the fix the link failed there with cause 6 at 13.4 us after 4 slots. With the fix it took 35 slots, 2 of which wrapped, and delivered 11,114 words with none wrong (runs `build/ramp/short_try/old` and `build/ramp/short_try/new`, model, with the parameters of the logic bench run `build/ramp/logic`, and `benches/logic/logic.py --only r12_tracking_short`, run `build/ramp/logic_short2`, which passed). The whole logic bench with this case passed its 40 cases (`benches/logic/logic.py --params` with the tt file of run `build/ramp/logic`, run `build/ramp/logic_full`, model).

## The planted DAC fault on fresh parameters

With both corners extracted in the same command, the reference DAC's output shunt entered in kilohms makes the DAC 1.56 times too tall at ff and at ss alike, the training picks codes that are lower by the same factor, and the ramp passes. On a patched copy of commit c75477f the model bench at ss gave 0 ramp failures, latency 4.368 word clocks and wake 23 (`signoff sim signoff/coulane.toml model --corner ss`, log kept in `build/check/fault_dac_ss`), so the fault is listed as not caught. The selector's bias resistor a thousand times too large was tried as a replacement in model runs with the settling time set by hand, whose folders were not kept: a settling of 9.5 ns still gave wake 23, and 40 ns never recovered and stopped the bench, which counts as no catch. The selector deck's 11.2 ns record also caps the settling that the extraction can measure near 9.5 ns.

## A spine resistor slip that the ramp catches

The fault `rx_clock_spine_section_resistor` enters the second of the four RX clock spine sections in `spice/rx_clock.spice` as 200 ohm instead of 20 ohm. The extraction then gives `rx_ck_ps` 11.8 ps later at ff (496.5 against 484.7 ps) and 11.9 ps later at ss (795.1 against 783.2 ps). At ss the deskew line covers 3.7 UI, so the logic still trains there, and the bench's own cases pass with latency 4.356 word clocks, wake 23 and no code changed, against 4.368, 23 and 0 on the clean tree. The ramp case trains at ff, where the line covers only 1.25 UI, and there bring-up ends in FAIL on lane 0's even slicer with cause 6 (deskew range touches an end). The row `model_ramp_failures` reads 1 and the bench exits without error (`signoff sim signoff/coulane.toml model --corner ss` on a patched copy, runs `build/try/rspine2_ss` and `build/try/rspine2_ss_stock` of that copy, model, against `build/base/model_ss` on the clean tree).

The catch relies on the small room that the eye has at ff. With the two parameter files of `build/base/model_ss` and only `rx_ck_ps` moved, the ramp passed with CK up to 4 ps later or 10 ps earlier at ff, and also 48 ps later, which is one UI on from 14.5 ps earlier. From 5 to 42 ps later and at 20 ps earlier, bring-up at ff failed (runs `build/sweep/rx_ck_ps_*`, model). No shift inside the passing window made a tracking slot fail. The first and third spine sections entered as 200 ohm gave 11.8 and 10.7 ps at ff and were caught in the same way (runs `build/try/rspine1_ss` and `build/try/rspine3_ss`). Slips in the `clock_delay` cell (rvt or sram devices, one stage with 1 or 20 fins) and the deskew line's input stage with 20 fins moved CK at ff by only 2.8 to 7.1 ps in a trial deck of the two cells at code 0 (`build/cdtrial`, schematic), below or within about 3 ps of the 4 ps that still passes, so none of them was run on the model.

Since training keeps the wider of two clipped eyes (`logic-bring-up-clipped-eye.md`), this fault is no longer caught. With the patch, training at ff keeps ranges 0 to 79 and 0 to 80, and the ramp passes at ss with 52 tracking slots, 10 of them wraps (model bench at ss on a patched copy of the fixed tree, model). It stays in the configuration as a listed miss. The fault `reference_dac_decap_tenfold`, whose DAC settles ten times slower, makes 7 of the 16 alignment cases at ss end in FAIL with cause 3. The model bench then exits with an error and measures no row, which sign-off does not count as a catch, so that fault is a listed miss too.
