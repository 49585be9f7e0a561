"""Trim at 27 C, then f-3dB of every channel code and the attenuation at twice the cutoff."""

from tatrim import measure

from benches import common, tracking


def main():
    corner = common.Corner()
    result, _ = common.trim_step(corner)
    figures = {"trim_code": result.code, "trim_saturated": int(result.saturated), "trim_scale": result.scale}
    figures |= {f"trim_ratio_{code}": result.ratios[code] for code in common.TRIM_CODES}
    figures |= {"trim_spread_pct": result.spread_pct, "trim_fit_residual_pct": result.fit_residual_pct,
                "trim_predicted_pct": result.predicted_residual_pct}

    # RESPONSE AFTER TRIM
    codes = range(5, 11)
    responses, vtune = common.ac_sweep(corner, "trimmed", [(f"c{code}", code, result.code) for code in codes])
    errors = {}
    for code in codes:
        freq, gain = responses[f"c{code}"]
        errors[code] = 100 * (measure.f3db(freq, gain) / (code * 1e6) - 1)
        figures[f"f3db_error_code{code}_pct"] = errors[code]
    figures["f3db_error_pct"] = max(abs(value) for value in errors.values())
    attenuation = {code: measure.attenuation_db(*responses[f"c{code}"], 2 * code * 1e6) for code in (5, 10)}
    figures |= {f"atten_2fc_code{code}_db": value for code, value in attenuation.items()}
    figures["atten_2fc_db"] = min(attenuation.values())

    # TUNING HEADROOM
    lowest, highest = min(vtune.values()), max(vtune.values())
    figures["vtune_v"] = highest
    figures["vtune_margin_mv"] = 1e3 * min(lowest, corner.vdd - highest)
    figures |= tracking.measure(corner)
    common.report(figures)


if __name__ == "__main__":
    main()
