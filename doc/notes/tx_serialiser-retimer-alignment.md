# TX serialiser: even outputs followed the divider delay

In the first retimer the `d0` latches took the even 4:2 output directly and were open while `ck` was low. That output moves a divider delay plus a 4:2 delay after each rising edge of `ck`, about 55 to 65 ps at ss, so it often arrived after the `d0` latch had opened. The `d0` and `d0b` edges then followed the divider instead of `ck`, and `d0b`, which came through one more inverter, settled only 22 ps before `ck` rose at ss with 30 ps per divider stage. Every extra picosecond of divider delay would have come straight off that margin.

The retimer now starts with a flip-flop on the rising edge of `ck` in both paths. The even bit goes from it to the `d0` latches, and the odd bit waits in one more latch open while `ck` is low before the `d1` latches, which keeps the order of each slot. Every output latch now finds its input settled when it opens, and the 4:2 output can arrive anywhere from about 15 to 90 ps after the `ck` edge. This costs four latches and 125 ps of latency.
