# Clock divider: first edge one cycle late after reset

## Symptom

The first cut of the rebuilt divider forced the master's input low under reset, with a NOR of the slave node and `reset` ahead of the master gate. On its own bench it started at the same input edge as the old cell. In the deserialiser bench at ss, whose reset ramp ends 30 ps before a lane clock edge, its 2 GHz clock first rose at 564.8 ps against 466.7 ps with the old cell, and the bytes came out at offset 4 in place of 2 (schematic, run folder `build/divider/deser_ss_cut1`).

## Cause

After the release the NOR, the master gate and the two inverters behind the master all had to switch before the master closed at the next rising edge. On the divider bench at ss, with the output sizes that cut ended with, a release ramp that started 55 ps before the edge already missed it, where the old cell still caught the edge with a ramp that started 4 ps before it (`build/divider/rel_new_ss_*` and `rel_old_ss_*`).

## Fix

Reset now acts after the master, as in the old cell. The NOR of the master and `reset` drives slave a directly, and a PMOS stack on `resetb` sets the master while the clock is high, so a release during the high phase waits for the next low phase. The deserialiser bench at ss now gives offset 2, as the old cell does (`build/divider/deser_ss_new`). A ramp that starts up to 12 ps after the edge still gives a late first edge there, where the old cell waits for the next edge (clock divider rebuild note, section on reset release).
