# Logic: a code at the edge of the eye passed one short check

After the scan to the neighbouring eye was added, four of the sixteen start shifts failed the PRBS check before data (failure cause 10). On each, one lane had refined to a range of one code (40 to 40). The scan for the start of the next eye stopped at the first code whose check was clean, but at the very edge of the eye errors come only on some data, and a check of four words missed them. The scan for the far edge then failed on the next code, and the lane was centred on the edge.

The scan for the start of an eye now takes the edge only after four clean codes in a row. A single failing check still ends a scan for the edge of the current eye, which can only make the range narrower.
