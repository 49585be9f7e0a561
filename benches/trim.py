"""Trim at 27 C, then f-3dB of every channel code and the attenuation at twice the cutoff."""

import sys

from tatrim import measure, spice

from benches import common, tracking

SECTION_OUTPUTS = {"q193": ("a1p", "a1n"), "q071": ("a2p", "a2n"), "q052": ("op", "on")}


def check_at_trim_temperature(corner, result):
    """The trim codes again at 27 C with the chosen trim code: the residual that the procedure predicted."""
    macros = [(f"c{code}", code, result.code) for code in common.TRIM_CODES]
    responses = common.ac_sweep(corner, "check27", macros, temp=common.TRIM_TEMP)
    errors = {code: 100 * (measure.f3db(*responses[f"c{code}"]) / (code * 1e6) - 1) for code in common.TRIM_CODES}
    figures = {f"check27_error_code{code}_pct": value for code, value in errors.items()}
    figures["check27_error_pct"] = sum(errors.values()) / len(errors)
    return figures, errors


def common_modes(corner, code):
    """Each section's output common mode, the replica midpoint against vcm and vtune, code 10, at the corner.

    vtune does not depend on the channel code, whose switches only route it to
    the unit gates, so this one operating point gives the tuning headroom.
    """
    channels, trims = common.static_pins(10, code)
    body = f"""{common.SUPPLIES}
{common.macro_at_rest(channels, trims)}
{common.FAST_SOLVER}
.control
set num_threads=1
op
"""
    names = []
    for section, (positive, negative) in SECTION_OUTPUTS.items():
        nodes = [node if node in ("op", "on") else f"xdut.{node}" for node in (positive, negative)]
        body += f"let cm_{section} = (v({nodes[0]}) + v({nodes[1]})) / 2 - v(vcm)\n"
        names.append(f"cm_{section}")
    body += "let cm_mid = v(xdut.loop_mid) - v(vcm)\n"
    names += ["cm_mid", "v(vt)"]
    body += f"print {' '.join(names)}\n.endc\n"
    text = common.deck(corner, f"common_modes at {corner.name}", body)
    values, _ = spice.run(text, corner.folder, "common_modes", timeout_s=900, expect=names)
    figures = {f"{name[3:]}_cm_minus_vcm_mv": 1e3 * values[name] for name in names if name.startswith("cm_q")}
    figures["servo_mid_minus_vcm_mv"] = 1e3 * values["cm_mid"]
    figures["vtune_v"] = values["v(vt)"]
    figures["vtune_margin_mv"] = 1e3 * min(values["v(vt)"], corner.vdd - values["v(vt)"])
    return figures


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    figures = {"trim_code": result.code, "trim_saturated": int(result.saturated), "trim_scale": result.scale}
    figures |= {f"trim_ratio_{code}": result.ratios[code] for code in common.TRIM_CODES}
    figures |= {"trim_spread_pct": result.spread_pct, "trim_fit_residual_pct": result.fit_residual_pct,
                "trim_predicted_pct": result.predicted_residual_pct}
    check, check_errors = check_at_trim_temperature(corner, result)
    figures |= check

    # RESPONSE AFTER TRIM
    codes = range(5, 11)
    responses = common.ac_sweep(corner, "trimmed", [(f"c{code}", code, result.code) for code in codes], iref=corner.iref)
    figures["iref_held_ua"] = 1e6 * corner.iref
    errors = {}
    for code in codes:
        freq, gain = responses[f"c{code}"]
        errors[code] = 100 * (measure.f3db(freq, gain) / (code * 1e6) - 1)
        figures[f"f3db_error_code{code}_pct"] = errors[code]
    figures["f3db_error_pct"] = max(abs(value) for value in errors.values())
    attenuation = {code: measure.attenuation_db(*responses[f"c{code}"], 2 * code * 1e6) for code in (5, 10)}
    figures |= {f"atten_2fc_code{code}_db": value for code, value in attenuation.items()}
    figures["atten_2fc_db"] = min(attenuation.values())

    # DRIFT FROM THE TRIM TEMPERATURE
    drift = measure.drift({code: errors[code] for code in common.TRIM_CODES}, check_errors)
    figures |= {f"drift_code{code}_pct": value for code, value in drift.items()}
    figures["drift_worst_pct"] = max(drift.values(), key=abs)

    # COMMON MODES, TUNING HEADROOM AND TRACKING
    figures |= common_modes(corner, result.code)
    # The tracking runs simulate the bias and the loop's schematic on their own,
    # cells that the drawn macro's configuration does not hold apart.
    if "--macro-only" not in sys.argv[1:]:
        figures |= tracking.measure(corner, result.code)
    common.report(figures)


if __name__ == "__main__":
    main()
