# Block ports

Every block is a subcircuit whose last two ports are `vdd` and `vss`. Leaf cells are xschem schematics under `cells/NAME/NAME.sch` and are netlisted to `build/netlist/NAME.spice`. Blocks marked SPICE are hand-written subcircuits under `spice/NAME.spice` that instantiate leaf cells.

Signals are CMOS levels unless the table says otherwise. A data 1 is a high pad. The unit interval is 62.5 ps and the half-rate clock period is 125 ps.

| Block | Kind | Ports | Notes |
|---|---|---|---|
| tx_clock_buffer | leaf | clock_in ck ckb vdd vss | drives CK and CKB of all 17 TX lanes |
| clock_divider | leaf | clock reset slip out outb vdd vss | divide by 2; `reset` high forces `out` low; a `slip` pulse swallows one input cycle |
| clock_gate | leaf | clock enable out vdd vss | glitch-free; `out` low while disabled |
| tx_divided_clock_buffer | leaf | in inb out outb vdd vss | drives one divided clock pair onto its spine; `out` follows `in` |
| tx_clocking | SPICE | clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd vss | clock buffer, the free-running TX dividers (the first one on `clock_in`) and the buffers that drive the 4 and 2 GHz spines |
| cmos_latch | leaf | d clock clockb q vdd vss | serialiser latch |
| cmos_mux2 | leaf | a b select selectb y vdd vss | serialiser 2:1 |
| tx_serialiser | SPICE | data0 .. data7 clock_2g clock_2gb clock_4g clock_4gb ck ckb d0 d0b d1 d1b vdd vss | 8:4, 4:2 and retimer; `data0` is sent first, even bits leave on `d0` |
| tx_selector | leaf | d0 d0b d1 d1b ck ckb out outb vdd vss | CML; `out` follows `d0` while `ck` is high and `d1` while `ckb` is high |
| tx_predriver | leaf | in inb up down vdd vss | `up` follows `in`, `down` follows `inb` |
| tx_driver | leaf | up down pad vdd vss | N-over-N |
| package_channel | SPICE (generated) | tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss | victim and two coupled aggressors, 150 fF pad at each end |
| rx_termination | leaf | pad vdd vss | 50 ohm to ground |
| clock_receiver | leaf | pad clock_out vdd vss | drives the 16-lane spine |
| clock_delay | leaf | in out vdd vss | four inverters between the spine tap and the deskew line; centres the eye in the deskew range at ff |
| deskew_line | leaf | clock_in code0 .. code6 clock_out vdd vss | `code0` is the least significant bit |
| duty_corrector | leaf | in ck_sense ckb_sense out vdd vss | loop that holds `ck_sense` high for half the period; `out` drives the phase splitter |
| phase_splitter | leaf | in ck ckb vdd vss | CK and CKB for the two slicers |
| strongarm_slicer | leaf | in reference clock enable q qb vdd vss | decides on the rising edge of `clock` while `enable` is high; `q` high when `in` is above `reference` |
| reference_dac | leaf | code0 .. code6 out vdd vss | `code0` is the least significant bit |
| rx_deserialiser | SPICE | even odd lane_clock slip reset data0 .. data7 clock_2g vdd vss | `even` and `odd` are the two slicers' `q`; `lane_clock` is the slicers' CK |
