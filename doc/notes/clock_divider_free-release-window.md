# Free clock divider: late reset release missed one edge earlier

## Symptom

The first cut of `clock_divider_free` kept the slip cell's master set stack of 2 fins. On its bench at ss, a reset release ramp that started at 478 ps, 8 ps after the clock edge at 469.7 ps, gave a late first `out` rise at 599.0 ps, and one that started at 482 ps gave it at the next edge. The slip cell still took the first edge for both ramps, at 547.7 and 559.8 ps (schematic, run folders `build/freediv/rel/clock_divider_free_tb_ss_*` and `clock_divider_tb_ss_*`).

## Cause

Without the hold gates the master node carries less capacitance, so the set stack pulls it high sooner after the clock rises under reset. The NOR of the master and `reset` then stays low although `reset` falls, and the first toggle waits for the next low phase. This cause is inferred from the stack width that fixed it, and the node voltages were not plotted.

## Fix

The set stack is 1 fin, and the input inverter 2 fins a side so that clock to out stays within 1 ps of the slip cell's. Both cells now give their first rise at the same edge for every ramp start from 454 to 486 ps at ss (run folders `build/freediv/rel/free_s2_ss_*`).
