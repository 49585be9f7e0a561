# Share followers out of saturation at ss, 1.62 V, 0 C

The first cut of the temperature share fed the pnp and the reference nmos from a pbias unit (5 uA) and took the followers' current back through a mirror diode of the loop's own lvt units (W/L 4/20). Operating points of the share alone, outside the benches, at ss, 1.62 V, 0 C:

| Node | Voltage |
| --- | --- |
| share_gate | 1.418 V, so the pbias unit kept 0.20 V |
| share_top (R_x) | 0.722 V |
| share_mirror | 0.746 V, so the followers had 24 mV across them |

## Cause

A long lvt pmos has a high threshold in the kit. At 0.44 uA the 4/20 unit needed 0.88 V of gate at ss and 0 C (0.78 V at tt), and the followers' source sits at the emitter voltage, about 0.72 V. Nothing is left for the followers at 1.62 V. The pbias unit (pfet_01v8 40/8) needs 1.25 V of gate there and has little room above share_gate as well.

## Fix

- The mirror diode and the tap's copy are lvt units of W/L 20/4, which need 0.60 V at the same current and corner. share_mirror now sits at 1.02 V, 0.29 V above share_top.
- The pnp and the reference nmos run at 1 uA from a unit on the loop's mirror gate. The emitter falls by about 40 mV, share_gate sits at 1.37 V, and the lvt mirror unit that feeds it has 0.25 V across it.
- The copy's unit keeps 80 um2 of gate, as the loop's tap units have, for matching against the sixteen diode units.
