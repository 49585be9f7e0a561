"""Two-tone IM3 at code 10 after trim: 2.0 and 2.2 MHz, 150 mV peak differential each."""

from tatrim import measure

from benches import common

TONES = (2.0e6, 2.2e6)
TONE_PEAK = 0.15
STEP = 1e-9
# Both tones and both products repeat every 5 us. The record starts after 3 us of settling.
START, STOP = 3e-6, 8e-6


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    macro = common.tran_macro("a", 10, result.code, [(frequency, TONE_PEAK) for frequency in TONES])
    wave = common.transient(corner, "im3", [macro], STOP, STEP, START, ["v(oap)", "v(oan)"])
    record = (wave["v(oap)"] - wave["v(oan)"])[wave["time"] < STOP - STEP / 2]
    common.report({"trim_code": result.code, "im3_dbc": measure.im3_dbc(record, STEP, *TONES)})


if __name__ == "__main__":
    main()
