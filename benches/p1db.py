"""Input 1 dB compression at code 10 after trim, one 2 MHz tone at rising amplitude."""

import numpy as np

from tatrim import measure

from benches import common

TONE = 2e6
AMPLITUDES = (0.1, 0.3, 0.5, 0.6, 0.7, 0.8, 1.0, 1.4)
# 250 points a period and two periods after 0.5 us of settling: at tt this read
# 1104.55 mV against 1104.2 mV at 1 ns over four periods after 1 us
STEP = 2e-9
START, STOP = 0.5e-6, 1.5e-6


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    # one deck a level: a macro takes about 0.8 GB in ngspice, and eight
    # macros in one deck ran the machine out of memory at -j 8
    outputs = []
    for index, peak in enumerate(AMPLITUDES):
        tag = f"a{index}"
        macro = common.tran_macro(tag, 10, result.code, [(TONE, peak)])
        vectors = [f"v(o{tag}p)", f"v(o{tag}n)"]
        wave = common.transient(corner, f"p1db_{tag}", [macro], STOP, STEP, START, vectors)
        keep = wave["time"] < STOP - STEP / 2
        outputs.append(measure.tone_amplitude((wave[vectors[0]] - wave[vectors[1]])[keep], STEP, TONE))
    figures = {"trim_code": result.code}
    figures |= {f"gain_{int(peak * 1e3)}mv_db": 20 * np.log10(out / peak) for peak, out in zip(AMPLITUDES, outputs)}
    figures["p1db_mv"] = 1e3 * measure.p1db(np.array(AMPLITUDES), np.array(outputs))
    common.report(figures)


if __name__ == "__main__":
    main()
