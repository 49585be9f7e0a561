"""Input 1 dB compression at code 10 after trim, one 2 MHz tone at rising amplitude."""

import numpy as np

from tatrim import measure

from benches import common

TONE = 2e6
AMPLITUDES = (0.1, 0.3, 0.5, 0.6, 0.7, 0.8, 1.0, 1.4)
STEP = 1e-9
START, STOP = 1e-6, 3e-6


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    tags = [f"a{index}" for index in range(len(AMPLITUDES))]
    macros = [common.tran_macro(tag, 10, result.code, [(TONE, peak)]) for tag, peak in zip(tags, AMPLITUDES)]
    vectors = [f"v(o{tag}{side})" for tag in tags for side in "pn"]
    wave = common.transient(corner, "p1db", macros, STOP, STEP, START, vectors)
    keep = wave["time"] < STOP - STEP / 2
    outputs = [measure.tone_amplitude((wave[f"v(o{tag}p)"] - wave[f"v(o{tag}n)"])[keep], STEP, TONE) for tag in tags]
    figures = {"trim_code": result.code}
    figures |= {f"gain_{int(peak * 1e3)}mv_db": 20 * np.log10(out / peak) for peak, out in zip(AMPLITUDES, outputs)}
    figures["p1db_mv"] = 1e3 * measure.p1db(np.array(AMPLITUDES), np.array(outputs))
    common.report(figures)


if __name__ == "__main__":
    main()
