# A planted fault that the model bench can judge

The model bench compares the model, whose block runs tie every channel gate together, with the whole macro on transistors. Its planted fault must be a slip in a circuit that only the whole macro sees, and two first choices failed.

- A slip in triode_res (the second cell of unit 6 on g7 instead of g6) also reaches biquad_q193, whose layout script draws from the schematic. The script cannot draw that slip, so LVS failed in the faulted copy, the extraction lost the schematic's net names, and the model bench stopped at its capacitance run. A crash is no catch.
- The same kind of slip in biquad_q071 alone (unit 7's switch on ch0 in place of ch1) raised the transistors' cutoff at code 6 only far enough to part them from the model by 4.60 %, under the 5 % limit.

The fault kept puts the slip in biquad_q071 and in biquad_q052, which is a copy of it. With the model of commit dbd8d5c the model bench at tt then read 8.04 % at code 6 and 0.93 to 1.12 % at the other codes.

## Runs

`signoff sim signoff/tatrim.toml model --corner tt` on patched copies of the tree before commit dbd8d5c (run folders /work/runs/fault_*, not kept).
