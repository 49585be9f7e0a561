"""Recovery from a forced state: every section output and amplifier input at 1.55 V, the rest at 0 V."""

import numpy as np

from tatrim import measure

from benches import common

FORCED = 1.55
STEP = 5e-9
STOP = 12e-6
VCM = 0.5
TOLERANCE = 10e-3
CODES = (5, 7)
SECTIONS = [("section1", "a1p", "a1n"), ("section2", "a2p", "a2n"), ("section3", None, None)]


def main():
    corner = common.Corner()
    figures = {}
    for code in CODES:
        tag = f"c{code}"
        macro = common.tran_macro(tag, code, common.NOMINAL_TRIM, [], nodeset=False)

        # FORCED STATE
        outputs = [(name, f"xdut{tag}.{p}" if p else f"o{tag}p", f"xdut{tag}.{n}" if n else f"o{tag}n")
                   for name, p, n in SECTIONS]
        nodes = [node for _, p, n in outputs for node in (p, n)]
        nodes += [f"xdut{tag}.xs{index}.{side}" for index in (1, 2, 3) for side in ("sp", "sn")]
        forced = ".ic " + " ".join(f"v({node})={FORCED}" for node in nodes)

        vectors = [f"v({node})" for _, p, n in outputs for node in (p, n)]
        wave = common.transient(corner, f"restart_{tag}", [macro], STOP, STEP, 0.0, vectors, extra=forced, uic=True)
        for name, p, n in outputs:
            common_mode = (wave[f"v({p})"] + wave[f"v({n})"]) / 2
            figures[f"{name}_code{code}_us"] = 1e6 * measure.settling_time(wave["time"], common_mode, VCM, TOLERANCE, 0.0)
            figures[f"{name}_code{code}_final_mv"] = 1e3 * (np.mean(common_mode[-100:]) - VCM)
    figures["restart_us"] = max(value for key, value in figures.items() if key.endswith("_us"))
    common.report(figures)


if __name__ == "__main__":
    main()
