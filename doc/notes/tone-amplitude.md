# Tone of 0.6 mA per side read 50.2 mV at the cutoff

With 0.6 mA per side into the source's 50 ohm the plan expected 52 mV of output tone at the cutoff. The tone bench at tt (code 10, trim code 8 from the production trim on the schematic macro) read 50.19 mV, because the filter's input takes part of the injected current and the input tone was 71.6 mV rather than the 76 mV that 50 ohm alone would give.

Fix: 36 fingers per source instead of 30, 0.72 mA per side, which read 60.1 mV at tt.
