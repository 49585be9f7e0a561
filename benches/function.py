"""The main function from power-up: trimmed, code 5 then 10, tones at 5 and 20 MHz."""

import numpy as np

from tatrim import measure

from benches import common

RAMP = 1e-6
SWITCH = 6e-6
WINDOW = (12e-6, 16e-6)
STEP = 1e-9
TONE_PEAK = 0.15
VCM = 0.5
SECTION_OUTPUTS = [("xduta.a1p", "xduta.a1n"), ("xduta.a2p", "xduta.a2n"), ("oap", "oan")]


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)

    supply = f"""
* SUPPLY RAMP FROM ZERO
vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vcm vcm 0 pwl(0 0 {RAMP} {VCM})
"""
    macro = common.tran_macro("a", 5, result.code, [(5e6, TONE_PEAK), (20e6, TONE_PEAK)], switch=(SWITCH, 10),
                              nodeset=False)
    vectors = ["v(vta)"] + [f"v({node})" for pair in SECTION_OUTPUTS for node in pair]
    wave = common.transient(corner, "function", [macro], WINDOW[1], STEP, RAMP, vectors, supply=supply)
    time = wave["time"]

    # START-UP
    # vtune settles to the same value at both codes, so its final value is taken
    # from the last microsecond of the record: a mean just before the switch
    # moved with a tail still settling there, as at tt with three sections drawn.
    before = time < SWITCH
    settled = np.mean(wave["v(vta)"][time >= WINDOW[1] - 1e-6])
    finish = [measure.settling_time(time[before], wave["v(vta)"][before], settled, 5e-3, RAMP)]
    for positive, negative in SECTION_OUTPUTS:
        common_mode = (wave[f"v({positive})"] + wave[f"v({negative})"]) / 2
        finish.append(measure.settling_time(time[before], common_mode[before], VCM, 10e-3, RAMP))
    after = (time >= SWITCH) & (time < WINDOW[0])
    figures = {"trim_code": result.code, "vtune_settled_v": settled,
               "vtune_dip_mv": 1e3 * (settled - wave["v(vta)"][after].min()),
               "startup_us": 1e6 * max(finish)}

    # TONES AFTER THE CHANNEL SWITCH
    window = (time >= WINDOW[0] - STEP / 2) & (time < WINDOW[1] - STEP / 2)
    output = wave["v(oap)"][window] - wave["v(oan)"][window]
    tone5 = measure.tone_amplitude(output, STEP, 5e6)
    tone20 = measure.tone_amplitude(output, STEP, 20e6)
    figures["gain_db"] = 20 * np.log10(tone5 / TONE_PEAK)
    figures["reject_db"] = 20 * np.log10(tone5 / tone20)
    common.report(figures)


if __name__ == "__main__":
    main()
