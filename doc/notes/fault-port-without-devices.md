# Layout script stopped on the channel pin fault

With biquad_q071 and biquad_q052 drawn from their schematics, `make layout` in a copy with tests/faults/channel_pin.patch applied stopped in layout/lite_section.py with a KeyError on ch1. The fault's build would have failed, and a crash is no catch.

## Cause

The patch moves unit 7's gate switch from ch1 to ch0, so no device in either section uses ch1 any more. The channel gave a trunk only to nets with devices on them, and the port labels then found no trunk for ch1.

## Fix

A port that no device uses gets a short trunk of its own with its pin (layout/drawing.py), so the faulted schematic is drawn as written. In the faulted copy, `signoff run signoff/biquad_q071.toml --only lvs` matched 327 devices and 20 ports, and `signoff sim signoff/tatrim.toml model --corner tt` read model_agreement 7.69 % against 5 % (code 6, where seven units run in place of six) and ran to its end. The clean layouts are unchanged by the fix.
