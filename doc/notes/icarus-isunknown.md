# $isunknown misread a concatenation in Icarus

The first logic testbench counted half a million unknown outputs on a controller whose outputs all printed as 0 or 1. Icarus 13 returns 1 from `$isunknown` on a concatenation of single-bit signals even when every bit is known (`$isunknown({a, b, c})` with a = 1, b = 0, c = 4'b1010 gave 1).

## Fix

The testbench collects its outputs in one 15-bit wire and tests the reduction XOR of it against 1'bx, which Icarus reads correctly.
