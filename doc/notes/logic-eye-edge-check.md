# Logic: a code at the edge of the eye passed one short check

After the scan to the neighbouring eye was added, four of the sixteen start shifts failed the PRBS check before data (failure cause 10). On each, one lane had refined to a range of one code (40 to 40). The scan for the start of the next eye stopped at the first code whose check was clean, but at the very edge of the eye errors come only on some data, and a check of four words missed them. The scan for the far edge then failed on the next code, and the lane was centred on the edge.

The scan for the start of an eye now takes the edge only after four clean codes in a row. A single failing check still ends a scan for the edge of the current eye, which can only make the range narrower.

On the model's first estimated tt parameters, eight of the sixteen start shifts then failed the same check. Each time one lane had stopped its first scan three codes inside the eye, on an error that only some data gave, and the scan for the neighbouring eye took the clean codes just below as a new eye (81 to 84). Requiring two or four failing codes before the next eye was tried and failed the other way: on both parameter sets the closed part between two eyes gave as few as one failing code, and a lane scanned past the whole eye below. A scan now rejects a neighbouring eye less than half as wide as the clipped one, and scans on past it.
