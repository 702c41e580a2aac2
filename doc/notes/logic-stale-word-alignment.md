# Logic: word alignment taken as done before it started

The first wrapping slot on the logic bench ended in FAIL with cause 8 (marker time-out). The word aligner kept its `aligned` flag high after bring-up, so the sequencer left the second ALIGN state in its first word clock, before any lane had searched. The lanes were left at offset 16 and never saw the marker.

The aligner now drops `aligned` when the search ends. Bring-up does not change, because the flag is low from reset there. A retrain from ACTIVE through the CONTROL register had the same fault.
