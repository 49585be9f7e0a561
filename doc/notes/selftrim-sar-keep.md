# The first SAR cleared every bit it tried

The first RTL of selftrim computed the decided code as the trial with the current bit cleared, whatever the comparator said. The logic testbench failed every crossing above 0.5 (code 0 where 1 to 15 were due, and a fifth decision that should not have run).

## Fix

The bit is cleared only when the synchronised comparator reads 1 (the filter lags its target). The testbench then passed every crossing position.
