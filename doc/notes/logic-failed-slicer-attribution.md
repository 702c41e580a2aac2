# Logic: the wrong slicer flagged on a failed calibration

With the odd slicer of lane 3 given an offset of -500 mV, bring-up ended in FAIL on lane 3 as it should, but flagged the even slicer. The kept phase of a lane is the one where the lower of its two windows is tallest. With the odd window empty at every phase, no phase was ever taller than zero, so none was kept and both windows read as empty. The first phase visited is now always kept, so the even slicer keeps a window and only the odd one is flagged.
