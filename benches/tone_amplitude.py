"""The self-trim tone at code 10 after the production trim: output amplitude, input common mode, current."""

import numpy as np

from tatrim import measure

from benches import common

TONE = 10e6
PERIOD = 1 / TONE
STEP = 0.25e-9
CAL_EN_RISE = 0.1e-6
BUSY_RISE = 0.4e-6
TONE_START = 0.5e-6
BUSY_FALL = 2.95e-6
STOP = 4e-6
REST = (0.2e-6, 0.4e-6)
RECORD = (1.5e-6, 2.5e-6)
IDLE = (3.5e-6, 4.0e-6)
VECTORS = ["v(op)", "v(on)", "v(ip)", "v(in)", "i(vtone)", "v(vt)"]


def logic(name, rise, fall=None):
    if fall is None:
        return f"v{name} {name} 0 pwl(0 0 {rise:.4e} 0 {rise + 0.2e-9:.4e} {{vdd}})"
    return (f"v{name} {name} 0 pwl(0 0 {rise:.4e} 0 {rise + 0.2e-9:.4e} {{vdd}}"
            f" {fall:.4e} {{vdd}} {fall + 0.2e-9:.4e} 0)")


def bench(trim_code):
    bits = common.trim_bits(trim_code)
    channels = " ".join("vdd" if high else "0" for high in common.pins_high(10))
    levels = " ".join("vdd" if high else "0" for high in bits)
    return f"""
* SOURCE AT REST
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u

* MACRO, CODE 10, TRIM {trim_code} THROUGH THE INTERFACE
xdut ip in op on vdd 0 iref vcm {channels} trim_eff0 trim_eff1 trim_eff2 trim_eff3 vt tatrim
clp op 0 1p
cln on 0 1p
{common.nodesets("xdut", "op", "on")}
* SELF-TRIM BLOCKS
* The tone source has a supply of its own, so that its current can be read
vtone vddtone 0 dc {{vdd}}
xtone ip in tone_d tone_db en en_b iref vddtone 0 tone_source
xinterface cal_en busy tone lo {levels} 0 0 0 0 {levels} 0 en en_b tone_d tone_db lo_d lo_db trim_eff0 trim_eff1 trim_eff2 trim_eff3 vdd 0 cal_interface
clo_d lo_d 0 30f
clo_db lo_db 0 30f
cen en 0 50f
cen_b en_b 0 50f
{logic("cal_en", CAL_EN_RISE)}
{logic("busy", BUSY_RISE, BUSY_FALL)}
vtone_clock tone 0 pulse(0 {{vdd}} {TONE_START:.4e} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.4e} {PERIOD:.4e})
vlo_clock lo 0 pulse(0 {{vdd}} {TONE_START + PERIOD / 4:.4e} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.4e} {PERIOD:.4e})
"""


def window(wave, span):
    keep = (wave["time"] >= span[0] - STEP / 2) & (wave["time"] < span[1] - STEP / 2)
    return keep


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    wave = common.transient(corner, "tone_amplitude", [bench(result.code)], STOP, STEP, 0.0, VECTORS)

    record = window(wave, RECORD)
    rest = window(wave, REST)
    idle = window(wave, IDLE)
    if np.count_nonzero(record) != round((RECORD[1] - RECORD[0]) / STEP):
        raise measure.MeasurementError("the tone record does not hold a whole number of samples")
    output = (wave["v(op)"] - wave["v(on)"])[record]
    differential_in = (wave["v(ip)"] - wave["v(in)"])[record]
    common_mode = (wave["v(ip)"] + wave["v(in)"]) / 2
    current = -wave["i(vtone)"]

    figures = {
        "trim_code": result.code,
        "tone_out_mv": 1e3 * measure.tone_amplitude(output, STEP, TONE),
        "tone_in_mv": 1e3 * measure.tone_amplitude(differential_in, STEP, TONE),
        "cm_shift_signed_mv": 1e3 * (np.mean(common_mode[record]) - np.mean(common_mode[rest])),
        "tone_supply_ma": 1e3 * np.mean(current[record]),
        "tone_idle_na": 1e9 * np.mean(current[idle]),
        "vtune_v": float(np.mean(wave["v(vt)"][record])),
    }
    figures["cm_shift_mv"] = abs(figures["cm_shift_signed_mv"])
    common.report(figures)


if __name__ == "__main__":
    main()
