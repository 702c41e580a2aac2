# Logic: a time-out on the first word of a state

When the reference sweep was pipelined, every bring-up ended in FAIL on the first word after the sweep. The sequencer's state timer is cleared one word after the state changes, so in the first word of the new state it still held the 512 words of the sweep and the drain's time-out of 32 words fired at once. The same could happen to any state entered from a long one. Every state now reads its timer and word count as zero in its first word.
