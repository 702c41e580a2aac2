# Logic: unknown lane bytes in the Icarus reset test

The first Icarus reset test found unknown bits on the TX lane bytes and, through the loop, on the RX user data, while Verilator ran the same RTL without them. The PRBS generators' order select was written in each generate iteration's port list as `pattern == PATTERN_PRBS31`, a constant imported from the package, and Icarus 13 left that expression unknown. The comparison is now made once into a module signal (`long_order`), and the RX half does the same for its marker word and checker order. The reset test then counts no unknown output.
