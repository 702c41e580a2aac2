# Reference DAC operating point at the fast corner

## Symptom

The first cut selected a tap with a one-of-eight NOR3 decode of code0 to code2 (128 leaf switches) under a binary tree for code3 to code6, 220 transistors in all. Its operating point converged at tt and ss only after gmin stepping, and at ff (-40 C) gmin stepping, source stepping and the transient operating point all failed, so every bench that holds the DAC stopped at ff.

## Cause

Runs with parts of the cell removed showed that the string with the leaf switches and the tree converged, and the string with the decoder did not. Each NOR3 has a stack of three PMOS devices, and for most codes a node between two switched-off PMOS devices is held only by leakage. At -40 C that leakage is so small that the matrix is nearly singular.

## Fix

The decoder was replaced by a plain NMOS binary tree over all seven bits (254 switches and 7 code inverters, 268 transistors). No node in the cell is left between two devices that are off, and the operating point now converges at tt, ss and ff.
