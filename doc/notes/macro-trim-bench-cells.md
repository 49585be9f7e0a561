# Trim bench on the drawn macro

The first run of the trim bench from signoff/macro.toml stopped in its tracking part with "unknown subckt: bias". Listing the bias and triode_res in the bench then ran, but the row was judged on the schematic, since neither has a layout of its own in that configuration.

## Cause

The trim bench ends with the tracking runs, which simulate a bias copy and the loop's schematic alone beside one filter resistor. The drawn macro's netlist is one flat extraction, so it holds no bias or triode_res subcircuit, and the analog configuration wants a layout for every cell that a bench lists.

## Fix

`python3 -m benches.trim --macro-only` leaves the tracking runs out, and the macro's row lists tatrim alone. The figure is unchanged by this (f3db_error_pct 1.458 % at tt), and signoff/tatrim.toml still runs the tracking part.
