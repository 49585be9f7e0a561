"""Each leaf's supply current at the corner, then the assembly's IR drop and current density at those currents."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tatrim import spice

from benches import common

LEAVES = ("xs1", "xs2", "xs3", "xloop", "xbias")
WINDOW = (3e-6, 4e-6)
SCHEMATICS = ["triode_res", "gate_switch", "fd_amp", "fd_amp_lite", "biquad_q193", "biquad_q071", "biquad_q052",
              "tuning_loop", "bias", "tone_source", "phase_detector", "cal_interface"]


def split_macro(text):
    """circuits/tatrim.sp renamed tatrim_split, with a 0 V source in each leaf's vdd and vss."""
    lines, sources, models = [], [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(".subckt") and words[1] == "tatrim":
            line = line.replace(" tatrim ", " tatrim_split ", 1)
        elif words and words[0].lower() in LEAVES:
            instance = words[0].lower()
            models[instance] = words[-1]
            words = [f"{word}_{instance}" if word in ("vdd", "vss") else word for word in words]
            line = " ".join(words)
            sources += [f"v{instance}_vdd vdd vdd_{instance} 0", f"v{instance}_vss vss_{instance} vss 0"]
        elif words and words[0].lower() == ".ends":
            lines += sources
        lines.append(line)
    if set(models) != set(LEAVES):
        raise ValueError(f"the macro lacks {sorted(set(LEAVES) - set(models))}")
    return "\n".join(lines) + "\n", models


def leaf_currents(corner):
    split, models = split_macro((common.ROOT / "circuits/tatrim.sp").read_text())
    (corner.folder / "tatrim_split.sp").write_text(split)
    channels, trims = common.static_pins(10, common.NOMINAL_TRIM)
    body = f"""{common.SUPPLIES}
.include "{corner.folder / 'tatrim_split.sp'}"
{common.macro_at_rest(channels, trims, cell="tatrim_split", rest=common.selftrim_rest(cell="tatrim", source=common.ROOT / "circuits/tatrim.sp"))}
{common.nodesets('xdut', 'op', 'on')}
{common.FAST_SOLVER}
.control
set num_threads=1
tran 10n {WINDOW[1]}
"""
    names = []
    for instance in LEAVES:
        for rail in ("vdd", "vss"):
            name = f"i_{instance}_{rail}"
            body += f"meas tran {name} avg i(v.xdut.v{instance}_{rail}) from={WINDOW[0]} to={WINDOW[1]}\n"
            names.append(name)
    body += ".endc\n"
    # The leaves' currents come from their schematics, since the configuration holds the macro's
    # extraction alone.
    parents = SCHEMATICS + [name for name in common.PARENTS if name != "tatrim"]
    text = common.deck(corner, f"leaf currents at {corner.name}", body, parents=parents)
    values, _ = spice.run(text, corner.folder, "leaf_currents", timeout_s=1800, expect=names)
    return {(instance, rail): values[f"i_{instance}_{rail}"] for instance in LEAVES for rail in ("vdd", "vss")}, models


def main():
    corner = common.Corner()
    currents, models = leaf_currents(corner)
    arguments = []
    for (instance, rail), amps in currents.items():
        print(f"{instance}_{rail}_ma = {1e3 * amps:.6g}")
        if abs(amps) > 1e-7:
            arguments += ["--current", f"{rail}:{models[instance]}={abs(amps):.6g}"]
    gds = common.ROOT / "build/gds/tatrim.gds"
    result = subprocess.run([sys.executable, "-m", "tools.supply_network", str(gds), *arguments],
                            cwd=common.ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise SystemExit(f"tools.supply_network failed with {result.returncode}")
    found = dict(re.findall(r"^(supply_\w+) = (\S+)$", result.stdout, re.M))
    if set(found) != {"supply_drop_mv", "supply_em_pct"}:
        raise SystemExit("tools.supply_network printed no figures")


if __name__ == "__main__":
    main()
