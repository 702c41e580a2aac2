# Model: ramp from ff parameters of the same run

The model bench at ss runs its ramp case from ff parameters that it extracts in the same command, instead of the committed `model/params/ff.txt`, which an earlier tree's extraction wrote. With the fresh ff parameters the ramp fails. The logic trains at ff in 6374 word clocks, but after 688 accepted words it accepts no more, and the link has left ACTIVE at the end of the run after three tracking slots (`signoff sim signoff/coulane.toml model --corner ss`, run `build/extract/model_ss`, model). The row `model_ramp_failures` then reads 1.

The ramp fails in the same way, after the same 688 words, with the ff and ss files of the extraction before its last cut (runs `build/extract/base_ff_stock` and `base_ss_stock`, ramp run `build/extract/ramp_head`), so the cut does not cause it. The same Verilator binary with the committed ff file and the ss file of the same run passes the ramp, with 52 slots, 6 of them wraps, and 14,139 words delivered, none wrong or lost (run `build/extract/ramp_a`). Against the committed file, the fresh ff file gives `rx_common_ps` 8.9 ps later (255.3 ps), `rx_ck_ps` 8.6 ps later (485.0 ps), `tx_latency_ps` 7.9 ps later, `selector_settle_ps` 1125 ps instead of 1250 ps, and other steps and levels.

The committed file passed the ramp with the fresh steps and levels, with the fresh TX delays and settling, and with the fresh deskew table, DAC levels, CK high time and offset spread, each group swapped in alone (runs `build/extract/ramp_mix_*`). With the four fresh clock delays alone, bring-up at ff ended in FAIL on lane 0's even slicer, because those delays no longer fit the committed deskew table, so that trial does not isolate the cause. The clock delays at ff are the likely cause, and it has not been traced further.

Until it is fixed, `model_ramp_failures` fails at ss, and the planted reference DAC fault, which that row is meant to catch, fails it no differently from the clean tree.
