# Logic: deskew range clipped at the end of the code range

The first bring-up on the model failed on seven of sixteen lanes with the deskew range 0 to 35 (failure cause 6). On the model's parameters the deskew line covers about two UI, so the kept coarse phase (code 24) sat on a copy of the eye that the code range cuts at code 0, while the next copy (codes 42 to 97) lay whole inside the range. Its windows were one code taller than those of the phase at code 88, so it was kept.

The sequencer now visits the coarse phases from the middle of the code range outwards and keeps the first of equal windows. Where the refined range still ends at code 0 or code 127, the lane scans on past the closed part to the neighbouring eye and centres on that one. The slicers may then sample other bits of the stream, so the checkers are relocked at every step of that scan. The scan is made in training, where word alignment follows it, and in a tracking slot, which then restarts the FIFOs and aligns the words and lanes again (`doc/notes/logic-tracking-wrap.md`).
