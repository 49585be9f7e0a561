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
VECTORS = ["v(op)", "v(on)", "v(ip)", "v(in)", "i(vdd)", "v(vt)"]


def logic(name, rise, fall=None):
    if fall is None:
        return f"v{name} {name} 0 pwl(0 0 {rise:.4e} 0 {rise + 0.2e-9:.4e} {{vdd}})"
    return (f"v{name} {name} 0 pwl(0 0 {rise:.4e} 0 {rise + 0.2e-9:.4e} {{vdd}}"
            f" {fall:.4e} {{vdd}} {fall + 0.2e-9:.4e} 0)")


def bench(trim_code):
    """The macro at code 10 with its controller replaced by a fixture that runs the tone at the production code."""
    bits = common.trim_bits(trim_code)
    channels = " ".join("vdd" if high else "0" for high in common.pins_high(10))
    levels = " ".join("vdd" if high else "0" for high in bits)
    trials = "\n".join(f"vtrial{bit} trial{bit} vss dc {'{vdd}' if high else 0}" for bit, high in enumerate(bits))
    return f"""
* CONTROLLER FIXTURE
* busy for a window, the tone and the quadrature LO running, the trial code at the production code
.subckt selftrim clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp busy tone lo int_rst cmp_clk
+ trial0 trial1 trial2 trial3 code0 code1 code2 code3 done err vdd vss
{logic("busy", BUSY_RISE, BUSY_FALL).replace(" 0 pwl", " vss pwl", 1)}
vtone_clock tone vss pulse(0 {{vdd}} {TONE_START:.4e} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.4e} {PERIOD:.4e})
vlo_clock lo vss pulse(0 {{vdd}} {TONE_START + PERIOD / 4:.4e} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.4e} {PERIOD:.4e})
vint int_rst vss dc 0
vcmp_clock cmp_clk vss dc 0
{trials}
vcode0 code0 vss dc 0
vcode1 code1 vss dc 0
vcode2 code2 vss dc 0
vcode3 code3 vss dc 0
vdone done vss dc 0
verr err vss dc 0
.ends selftrim

* SOURCE AT REST
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u

* MACRO, CODE 10, TRIM {trim_code}
xdut ip in op on vdd 0 iref vcm {channels} {levels} vt 0 cal_en 0 0 cd ce cc0 cc1 cc2 cc3 tatrim
clp op 0 1p
cln on 0 1p
{common.nodesets("xdut", "op", "on")}
{logic("cal_en", CAL_EN_RISE)}
"""


def window(wave, span):
    keep = (wave["time"] >= span[0] - STEP / 2) & (wave["time"] < span[1] - STEP / 2)
    return keep


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    parents = [name for name in common.PARENTS if name != "selftrim_idle"]
    wave = common.transient(corner, "tone_amplitude", [bench(result.code)], STOP, STEP, 0.0, VECTORS, parents=parents)

    record = window(wave, RECORD)
    rest = window(wave, REST)
    idle = window(wave, IDLE)
    if np.count_nonzero(record) != round((RECORD[1] - RECORD[0]) / STEP):
        raise measure.MeasurementError("the tone record does not hold a whole number of samples")
    output = (wave["v(op)"] - wave["v(on)"])[record]
    differential_in = (wave["v(ip)"] - wave["v(in)"])[record]
    common_mode = (wave["v(ip)"] + wave["v(in)"]) / 2
    current = -wave["i(vdd)"]

    figures = {
        "trim_code": result.code,
        "tone_out_mv": 1e3 * measure.tone_amplitude(output, STEP, TONE),
        "tone_in_mv": 1e3 * measure.tone_amplitude(differential_in, STEP, TONE),
        "cm_shift_signed_mv": 1e3 * (np.mean(common_mode[record]) - np.mean(common_mode[rest])),
        "selftrim_supply_ma": 1e3 * (np.mean(current[record]) - np.mean(current[rest])),
        "idle_after_ua": 1e6 * (np.mean(current[idle]) - np.mean(current[rest])),
        "vtune_v": float(np.mean(wave["v(vt)"][record])),
    }
    figures["cm_shift_mv"] = abs(figures["cm_shift_signed_mv"])
    common.report(figures)


if __name__ == "__main__":
    main()
