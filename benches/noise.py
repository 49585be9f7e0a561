"""Input-referred noise from 10 kHz to 10 MHz at code 10 after trim, with each block's share."""

import math

from tatrim import measure, spice

from benches import common

BAND = (10e3, 10e6)
BLOCKS = {"biquad_q193": ".xs1.", "biquad_q071": ".xs2.", "biquad_q052": ".xs3.", "tuning_loop": ".xloop.", "bias": ".xbias."}


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    channels, trims = common.static_pins(10, result.code)
    body = f"""
vdd vdd 0 dc {{vdd}}
vcm vcm 0 dc 0.5
* one input source drives both sides through noiseless bench elements
vin d 0 dc 0 ac 1
vcmin cm 0 dc 0.5
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp ip 50 noisy=0
rsn sn in 50 noisy=0
iref 0 iref dc 10u
xdut ip in op on vdd 0 iref vcm {channels} {trims} vt{common.selftrim_rest()} tatrim
clp op 0 1p
cln on 0 1p
{common.nodesets('xdut', 'op', 'on')}.control
set num_threads=1
set wr_singlescale
op
noise v(op,on) vin dec 40 {BAND[0]:g} {BAND[1]:g} 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
print all
.endc
"""
    text = common.deck(corner, f"noise at {corner.name}", body)
    values, _ = spice.run(text, corner.folder, "noise", timeout_s=1800, expect=["onoise_total"])
    table = spice.read_table(corner.folder / "noise.txt", 2)
    total = measure.integrated_noise(table[:, 0], table[:, 1], *BAND)

    # SHARES, APPORTIONED BY OUTPUT NOISE POWER
    # print lists each device's total and then its parts as total.part, so a
    # device total is a key that other keys extend
    keys = [key for key in values if key.startswith("onoise_total.")]
    parents = {key.rsplit(".", 1)[0] for key in keys}
    power = {name: 0.0 for name in BLOCKS}
    for key in parents.intersection(keys):
        for name, marker in BLOCKS.items():
            if marker in key:
                power[name] += values[key] ** 2
    output_total = values["onoise_total"] ** 2
    figures = {"trim_code": result.code, "inoise_uvrms": 1e6 * total}
    for name, share in power.items():
        figures[f"share_{name}_uvrms"] = 1e6 * total * math.sqrt(share / output_total)
    common.report(figures)


if __name__ == "__main__":
    main()
