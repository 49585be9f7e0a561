# d_cosim filled the controller's vectors from the wrong end

The first d_cosim view of selftrim wrapped the RTL in `selftrim_cosim` with ports `input [8:0]` and `output [14:0]`, with clk on bit 0. In a 26 us transient with cal_clk at 40 MHz every output stayed at 0, while the bridges showed clk, rst_n and cal_en arriving on the digital side.

## Cause

A three-bit counter clocked by the first node of the XSPICE list and cleared by the second showed that the first node of a list lands on the leftmost bit of the Verilog vector. With `[8:0]` that is bit 8, so the controller's clock was the comparator's input, which never moved. The outputs were reversed in the same way.

## Fix

The wrapper's vectors ascend (`[0:8]` and `[0:14]`), so index n is the subcircuit's nth pin, and ch, trial and code are assembled bit by bit. The same transient then ran a whole search (see selftrim-cosim.md). benches/logic.py checks the view's pin order against the order that the wrapper assumes.
