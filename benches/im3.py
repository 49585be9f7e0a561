"""Two-tone IM3 at code 10 after trim: 2.0 and 2.2 MHz, 150 mV peak differential each."""

import math
from fractions import Fraction

from tatrim import measure

from benches import common

TONES = (2.0e6, 2.2e6)
TONE_PEAK = 0.15
STEP = 1e-9
# Both tones and both products repeat every 5 us. The record starts after 3 us of settling.
START, STOP = 3e-6, 8e-6
SECTION_OUTPUTS = [("section1", "xduta.a1p", "xduta.a1n"), ("section2", "xduta.a2p", "xduta.a2n"), ("section3", "oap", "oan")]
SETTLE = 3e-6
LONGEST_RECORD = 20e-6


# COHERENT RECORD

def common_period(f1, f2):
    """Period in seconds, as a fraction, after which both tones and both products repeat.

    Each tone must be a whole number of hertz, so the period is exactly one over their
    greatest common divisor, which also divides 2 f1 - f2 and 2 f2 - f1.
    """
    hertz = []
    for tone in (f1, f2):
        whole = round(tone) if math.isfinite(tone) else 0
        if whole < 1 or abs(tone - whole) > 1e-6:
            raise measure.MeasurementError(f"tone {tone!r} Hz is not a whole number of hertz")
        hertz.append(whole)
    if hertz[0] == hertz[1]:
        raise measure.MeasurementError("the two tones must differ")
    return Fraction(1, math.gcd(*hertz))


def coherent_grid(f1, f2, settle=SETTLE, finest=STEP, longest=LONGEST_RECORD):
    """(start, stop, step) of one common period on a uniform grid no coarser than finest.

    The step is the period over a whole number of samples, and the start is a whole
    number of steps at or after settle, so the record holds exactly one period.
    """
    period = common_period(f1, f2)
    if period > Fraction(longest).limit_denominator(10 ** 15):
        raise measure.MeasurementError(f"tones {f1:g} and {f2:g} Hz repeat only every {float(period):g} s,"
                                       f" longer than the {longest:g} s record allowed")
    finest = Fraction(finest).limit_denominator(10 ** 15)
    count = math.ceil(period / finest)
    step = period / count
    start = math.ceil(Fraction(settle).limit_denominator(10 ** 15) / step) * step
    return float(start), float(start + count * step), float(step)


# TWO-TONE TRANSIENT

def two_tone(corner, name, code, trim_code, tones=TONES, peak=TONE_PEAK, grid=(START, STOP, STEP)):
    """IM3 after each section from one coherent transient: {sectionN_im3_dbc: dBc}."""
    start, stop, step = grid
    macro = common.tran_macro("a", code, trim_code, [(frequency, peak) for frequency in tones])
    vectors = [f"v({node})" for _, positive, negative in SECTION_OUTPUTS for node in (positive, negative)]
    wave = common.transient(corner, name, [macro], stop, step, start, vectors)
    keep = wave["time"] < stop - step / 2

    figures = {}
    for section, positive, negative in SECTION_OUTPUTS:
        record = (wave[f"v({positive})"] - wave[f"v({negative})"])[keep]
        figures[f"{section}_im3_dbc"] = measure.im3_dbc(record, step, *tones)
    return figures


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    figures = {"trim_code": result.code}
    figures.update(two_tone(corner, "im3", 10, result.code))
    figures["im3_dbc"] = figures["section3_im3_dbc"]
    common.report(figures)


if __name__ == "__main__":
    main()
