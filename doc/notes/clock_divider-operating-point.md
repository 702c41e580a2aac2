# Clock divider: operating point

After the output stage of the divider was resized, the divider bench failed at ff (-40 C) with NaN on every node at the operating point, and the tx_clocking bench failed there in the same way. In the divider bench any one of `.option rshunt=1e12`, `.option gmin=1e-14` or `.option noopiter` let it converge, and the tx_clocking bench at ff converged only with `noopiter`. The deserialiser bench, with two dividers and 23 latches, failed at ff with all of these. With `noopiter` the tx_clocking bench then stopped at tt on a singular matrix at a keeper node of the second divider.

The benches of the divider, tx_clocking, the deserialiser and the clock gate therefore start the transient from zero charge (`.tran ... uic`) with `reset` held high, and carry `.option rshunt=1e12`, whose shunts draw under 1 pA per node. A deck that includes these cells may need the same start. The cause was not isolated. The cells hold several nodes between two devices that are off while `reset` is high (the middle of each NOR stack), which is the pattern that failed the reference DAC at ff.
