"""Two-tone IM3 at code 10 after trim: 2.0 and 2.2 MHz, 150 mV peak differential each."""

from tatrim import measure

from benches import common

TONES = (2.0e6, 2.2e6)
TONE_PEAK = 0.15
STEP = 1e-9
# Both tones and both products repeat every 5 us. The record starts after 3 us of settling.
START, STOP = 3e-6, 8e-6
SECTION_OUTPUTS = [("section1", "xduta.a1p", "xduta.a1n"), ("section2", "xduta.a2p", "xduta.a2n"), ("section3", "oap", "oan")]


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    macro = common.tran_macro("a", 10, result.code, [(frequency, TONE_PEAK) for frequency in TONES])
    vectors = [f"v({node})" for _, positive, negative in SECTION_OUTPUTS for node in (positive, negative)]
    wave = common.transient(corner, "im3", [macro], STOP, STEP, START, vectors)
    keep = wave["time"] < STOP - STEP / 2
    figures = {"trim_code": result.code}

    # IM3 AFTER EACH SECTION
    for name, positive, negative in SECTION_OUTPUTS:
        record = (wave[f"v({positive})"] - wave[f"v({negative})"])[keep]
        figures[f"{name}_im3_dbc"] = measure.im3_dbc(record, STEP, *TONES)
    figures["im3_dbc"] = figures["section3_im3_dbc"]
    common.report(figures)


if __name__ == "__main__":
    main()
