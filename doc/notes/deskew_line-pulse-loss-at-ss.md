# Deskew line: swallowed pulses at ss

The first deskew line had 16 loaded stages, each an nfin=2 inverter with up to 8 load units of 0.3 fF on its output. It gave 131 ps of range at ff, but at ss (125 C, 0.665 V) the loaded nodes no longer reached the rails within the 62.5 ps half period. With every code bit set, the swing shrank stage by stage and the clock had died by the eighth node. The delay per load unit is about three times larger at ss than at ff, so the range needed at ff puts about three times as much delay on each node at ss.

The line now has 32 loaded stages with at most 4 units of 0.2 fF on each node, so a node adds at most about 7 ps at ss and its edges stay well inside the half period. The range at ff is about 74 ps, which meets the 62.5 ps binding row but not the 110 ps that the plan asks for at ff. Reaching 110 ps at ff with the same edge margin at ss would need about 48 stages.

The 32-stage line still did not settle within the half period at ss with every load switched in, so it widened duty errors by a factor of about 10 at code 127 and lost the slicer clock at codes 96 and 127 (`deskew_line-duty-gain-at-ss.md`). The line now has 48 stages of slvt inverters with three fins, with a range of 77 ps at ff and a largest step of 3.26 ps at ss.
