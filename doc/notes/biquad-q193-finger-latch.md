# Drawn biquad_q193 latched at ss_hot

The first extraction of the drawn section (38307ef, 2026-12-23) passed LVS, and its gain row (`section_gain` in signoff/biquad_q193.toml, code 10, 100 kHz, vtune 1.30 V) read -0.26 dB at tt and -0.40 dB at ff_cold, but +32.4 dB at ss_hot. The schematic read -0.44 dB there. The operating point of the extraction had both outputs at 1.158 V and the CMFB output at 47 uV, so the trim loads were off. A transient from a 1 us supply ramp settled in the same state, so this was not an artefact of gmin stepping, and a nodeset of the outputs at vcm did not move it.

Cause: the section has a second DC state. With the outputs high, R2 and R3 pull the amplifier inputs up, the pmos pair starves and the first stage cannot pull the outputs back, whatever the CMFB does. The drawn mirrors on ib had 8 um fingers in the tail and the loads against 5 um fingers in the reference, and the narrow-width terms of the model moved their ratio. The schematic with every amplifier device split into the drawn fingers (same totals, parallel instances) fell into the same state at ss_hot, while splitting any one group alone did not.

Fix: every mirror on ib is drawn with fingers near 5 um (tail and loads 4.8 um, reference, CMFB tail and nbias source 5 um), so the drawn ratios stay close to the schematic's. The gain row of the extraction (2201e36, `signoff sim` at each corner, capacitor unit 12.2 um) then read -0.438 dB at tt, -0.450 dB at ss_hot and -0.484 dB at ff_cold (schematic -0.429, -0.441 and -0.463 dB).

The settled amplifier (amp branch 5b9c7b4) has every mirror on ib in 10 um fingers, the reference and the nbias source as one finger each. Its extraction reads -0.309 dB at tt, -0.244 dB at ss_hot and -0.380 dB at ff_cold on the same row (schematic -0.308, -0.254 and -0.370 dB).

The margin of the good state is small. Any resize of fd_amp should keep the mirror widths on ib a whole number of one finger, and the amplifier schematic should be checked at ss_hot with its devices split as drawn, not only as single wide devices.
