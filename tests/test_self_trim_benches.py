import numpy as np
import pytest

from benches import cal_interface


# SELECTION RULE

@pytest.mark.parametrize("cal_en, busy, trim_src, picked", [
    (1, 1, 0, "trial"),
    (1, 1, 1, "trial"),
    (0, 1, 0, "pin"),
    (0, 1, 1, "code"),
    (1, 0, 0, "pin"),
    (1, 0, 1, "code"),
    (0, 0, 1, "code"),
    (0, 0, 0, "pin"),
])
def test_expected_selection(cal_en, busy, trim_src, picked):
    case = {"cal_en": cal_en, "busy": busy, "trim_src": trim_src, "trial": 0b0110, "code": 0b1001, "pin": 0b0011}
    enabled, bits = cal_interface.expected(case)
    assert enabled == (cal_en == 1 and busy == 1)
    assert bits == [(case[picked] >> bit) & 1 for bit in range(4)]


def test_mid_level_controller_selects_the_pins():
    mid = [case for case in cal_interface.steps() if case["busy"] == cal_interface.MID]
    assert mid
    for case in mid:
        enabled, bits = cal_interface.expected(case)
        assert not enabled
        assert bits == [(case["pin"] >> bit) & 1 for bit in range(4)]


def test_every_bit_sees_each_source_differ():
    cases = cal_interface.steps()
    for bit in range(4):
        for first, second in (("trial", "code"), ("trial", "pin"), ("code", "pin")):
            assert any((case[first] >> bit) & 1 != (case[second] >> bit) & 1
                       for case in cases if case["busy"] != cal_interface.MID)


# STIMULUS

def test_clock_edges_sit_where_the_samples_expect():
    cases = cal_interface.steps()[:2]
    text = cal_interface.clock("tone", cal_interface.TONE_DELAY, cases, 1.8).splitlines()[0]
    values = [float(token) for token in text[text.index("(") + 1:text.index(")")].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    for index in range(2):
        start = index * cal_interface.PERIOD
        assert np.interp(start + cal_interface.SAMPLES["tone_high"], time, level) == pytest.approx(1.8)
        assert np.interp(start + cal_interface.SAMPLES["tone_low"], time, level) == pytest.approx(0.0)
