"""Trim over process spread on the model (python3 -m tools.spread FOLDER, from `make spread`)."""

import argparse
import json
import math
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tatrim import fit, measure, trim

from benches import common, model
from tools import plotting, provenance, target_table

SUPPLIES = {"lv": 1.62, "nv": 1.8, "hv": 1.98}
TEMPERATURES = (0, 27, 85)
# position -1, 0 and +1 on each axis
PROCESS_AXIS = ("ff_typ", "tt_typ", "ss_typ")
RC_AXIS = ("tt_low", "tt_typ", "tt_high")
SEED = 1
CODES = range(5, 11)
LIMITS_PCT = (10.0, 6.0)
HEADROOM = 0.2
SELFTRIM_CHANNEL = 10
TONE_HZ = 10e6                             # cal_clk 40 MHz
SELFTRIM_LIMITS_PCT = (10.0, 5.0)


class SpreadError(RuntimeError):
    pass


# CORNER PARAMETERS

def load(folder):
    """Fitted parameters of every block-run corner: {(axis point, supply, temperature): params}."""
    params = {}
    for point in sorted(set(PROCESS_AXIS + RC_AXIS)):
        for supply in SUPPLIES:
            corner = f"s_{point}_{supply}"
            for temperature in TEMPERATURES:
                path = folder / corner / "spec" / "model_blocks" / corner / f"params_{temperature}c.json"
                if not path.is_file():
                    raise SpreadError(f"{path} is missing: the block runs of {corner} did not finish")
                params[point, supply, temperature] = json.loads(path.read_text())
    return params


def through(position, low, middle, high):
    """The parabola through (-1, low), (0, middle) and (1, high) at position."""
    return middle + position * (high - low) / 2 + position ** 2 * (high + low - 2 * middle) / 2


def sample_params(params, supply, temperature, process, resistor, capacitor):
    """Model parameters of one sample: process, resistor and capacitor positions in -1..1."""
    corners = [params[point, supply, temperature] for point in PROCESS_AXIS]
    rc = [params[point, supply, temperature] for point in RC_AXIS]

    def on_process(getter):
        return through(process, *(getter(corner) for corner in corners))

    def rc_scale(position, getter):
        return through(position, *(getter(corner) for corner in rc)) / getter(rc[1])

    # the unit law is refitted to a sweep interpolated point by point, in log
    gate = np.array(corners[1]["gate_sweep"]["gate"])
    logs = [np.log(np.maximum(np.array(corner["gate_sweep"]["conductance"]), 1e-15)) for corner in corners]
    law = fit.unit_law(gate, np.exp(through(process, *logs)), model.VCM)
    unit = {key: getattr(law, key) for key in ("beta", "vt0", "theta", "knee")}

    loop = {key: on_process(lambda corner, key=key: corner["loop"][key]) for key in ("d0", "d1", "d2")}
    # the share goes as 1 / R_x, so it moves along the resistor axis as well
    for key in ("rtap0", "rtap_step", "share"):
        loop[key] = on_process(lambda corner, key=key: corner["loop"][key]) * rc_scale(resistor, lambda corner, key=key: corner["loop"][key])

    sections = {}
    for section in model.SECTIONS:
        values = {}
        for key in corners[1]["sections"][section]:
            values[key] = on_process(lambda corner, key=key: corner["sections"][section][key])
            if key in ("c1", "c2"):
                values[key] *= rc_scale(capacitor, lambda corner, key=key: corner["sections"][section][key])
        sections[section] = values
    return {"unit": unit, "loop": loop, "sections": sections}


# SELF-TRIM

def search(lags):
    """The controller's successive approximation from the MSB, with its fifth decision at an end.

    lags(trial, entry) is the comparator's reading with the tree on trial and
    the table's entry for it: True when the filter lags the entry's decision
    phase, which clears the trial bit. Returns (code, err, trials visited).
    """
    code = 0
    visited = []
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        visited.append(trial)
        if not lags(trial, trial):
            code = trial
    err = False
    if code == 0:
        visited.append(0)
        err = lags(0, target_table.LOW_END)
    elif code == 15:
        visited.append(15)
        err = not lags(15, target_table.HIGH_END)
    return code, err, visited


def selftrim(folder, osdi_files, cards, name, vdd, pairs):
    """Self-trim of one part on the model at channel code 10: (code, err, visited, {trial: phase at the tone})."""
    phases = {}

    def lags(trial, entry):
        if trial not in phases:
            responses, _ = model.model_sweep(folder, osdi_files, cards, f"{name}_trial{trial}",
                                             [("t", SELFTRIM_CHANNEL, trial)], vdd)
            phases[trial] = target_table.phase_at(*responses["t"], TONE_HZ)
        return phases[trial] < target_table.decision_phase(*pairs[SELFTRIM_CHANNEL, entry])

    code, err, visited = search(lags)
    return code, err, visited, phases


# ONE PART

def run_part(task):
    """Trim one part at 27 C on the model and hold it at 0, 27 and 85 C, then self-trim it at each."""
    label, supply, positions, params, folder, osdi_files, pairs = task
    started = time.perf_counter()
    folder = Path(folder) / f"{supply}_{label}"
    vdd = SUPPLIES[supply]
    at = {temperature: sample_params(params, supply, temperature, *positions) for temperature in TEMPERATURES}
    untrimmed, _ = model.model_sweep(folder, osdi_files, model.model_cards(at[27]), "trim27",
                                     [(f"c{code}", code, common.NOMINAL_TRIM) for code in common.TRIM_CODES], vdd)
    try:
        result = trim.trim({code: measure.f3db(*untrimmed[f"c{code}"]) for code in common.TRIM_CODES})
        code, scale, saturated, refused = result.code, result.scale, result.saturated, False
    except trim.TrimError:
        # a refused part stays at the nominal code and is counted as a failure
        code, scale, saturated, refused = common.NOMINAL_TRIM, math.nan, False, True
    errors, margins, own_phases = {}, {}, {}
    for temperature in TEMPERATURES:
        responses, vtunes = model.model_sweep(folder, osdi_files, model.model_cards(at[temperature]),
                                              f"held{temperature}c", [(f"c{channel}", channel, code) for channel in CODES], vdd)
        for channel in CODES:
            errors[temperature, channel] = 100 * (measure.f3db(*responses[f"c{channel}"]) / (channel * 1e6) - 1)
        margins[temperature] = min(vtunes["c10"], vdd - vtunes["c10"])
        own_phases[temperature] = target_table.phase_at(*responses["c10"], measure.f3db(*responses["c10"]))

    # SELF-TRIM AT EACH TEMPERATURE
    selftrims = {}
    for temperature in TEMPERATURES:
        cards = model.model_cards(at[temperature])
        reached, err, visited, phases = selftrim(folder, osdi_files, cards, f"self{temperature}c", vdd, pairs)
        if reached == code:
            held = {channel: errors[temperature, channel] for channel in CODES}
        else:
            responses, _ = model.model_sweep(folder, osdi_files, cards, f"self{temperature}c_held",
                                             [(f"c{channel}", channel, reached) for channel in CODES], vdd)
            held = {channel: 100 * (measure.f3db(*responses[f"c{channel}"]) / (channel * 1e6) - 1) for channel in CODES}
        selftrims[temperature] = {"code": reached, "err": err, "visited": visited, "phases": phases, "errors": held}
    return {"label": label, "supply": supply, "positions": positions, "code": code, "scale": scale,
            "saturated": saturated, "refused": refused, "errors": errors, "margins": margins,
            "selftrim": selftrims, "own_phases": own_phases, "seconds": time.perf_counter() - started}


# RECORD

def worst_error(part):
    return max(abs(value) for value in part["errors"].values())


def share(parts, limit):
    return sum(not part["refused"] and worst_error(part) <= limit for part in parts) / len(parts)


def selftrim_worst(part, temperatures=TEMPERATURES):
    """Worst f-3dB error over codes 5 to 10 after the self-trims at the given temperatures, each read where it ran."""
    return max(abs(value) for temperature in temperatures for value in part["selftrim"][temperature]["errors"].values())


def selftrim_share(parts, limit, temperatures=TEMPERATURES):
    """Share of parts whose every code is within limit after each of their self-trims."""
    if not parts:
        raise SpreadError("no parts to count")
    return sum(selftrim_worst(part, temperatures) <= limit for part in parts) / len(parts)


def selftrim_code(run):
    return f"{run['code']}{' (cal_err)' if run['err'] else ''}"


def selftrim_lines(parts, table_middle):
    """The record's self-trim section."""
    high, low = SELFTRIM_LIMITS_PCT
    own = [phase for part in parts for phase in part["own_phases"].values()]
    lead = np.mean(own) - table_middle
    lines = ["## Self-trim", "",
             "Each part also ran the self-trim on the model at 0, 27 and 85 C, at its own supply. The search is the",
             f"controller's, with the tone at {TONE_HZ / 1e6:.0f} MHz and channel code {SELFTRIM_CHANNEL}. Each decision compares the",
             "model's phase at the tone, at the trial code, with the decision phase of the pair that",
             "rtl/selftrim_targets.svh holds for it, and a lagging phase clears the trial bit. Errors are read at",
             "the code reached, at the temperature where the part trimmed. A part counts as within a limit when",
             "every code is, after each of its three self-trims.", "",
             f"The model's phase at its own f-3dB at code {SELFTRIM_CHANNEL} spans {min(own):.2f} to {max(own):.2f} degrees over the",
             f"parts and temperatures (mean {np.mean(own):.2f}), against {table_middle:.2f} in the middle of the transistors'",
             "corners that the table was made from. The model is fitted to the transistors' f-3dB, not to their",
             f"phase, and a phase that leads by {lead:.1f} degrees puts its self-trim about {lead / target_table.SLOPE_DEG_PER_PCT:.1f} % of",
             "cutoff lower than the transistors' would be.", "",
             f"| Supply (V) | Parts | Within {high:.0f} % | Within {low:.0f} % | Worst (%) |", "|---|---|---|---|---|"]
    for supply, vdd in SUPPLIES.items():
        group = [part for part in parts if part["supply"] == supply]
        if group:
            lines.append(f"| {vdd} | {len(group)} | {100 * selftrim_share(group, high):.1f} % | "
                         f"{100 * selftrim_share(group, low):.1f} % | {max(selftrim_worst(part) for part in group):.2f} |")
    lines.append(f"| all | {len(parts)} | {100 * selftrim_share(parts, high):.1f} % | {100 * selftrim_share(parts, low):.1f} % | "
                 f"{max(selftrim_worst(part) for part in parts):.2f} |")

    lines += ["", "| Trimmed at (C) | Within 10 % | Within 5 % | Worst (%) | cal_err at code 0 | cal_err at code 15 |",
              "|---|---|---|---|---|---|"]
    for temperature in TEMPERATURES:
        runs = [part["selftrim"][temperature] for part in parts]
        low_errs = sum(run["err"] and run["code"] == 0 for run in runs)
        high_errs = sum(run["err"] and run["code"] == 15 for run in runs)
        lines.append(f"| {temperature} | {100 * selftrim_share(parts, high, (temperature,)):.1f} % | "
                     f"{100 * selftrim_share(parts, low, (temperature,)):.1f} % | "
                     f"{max(selftrim_worst(part, (temperature,)) for part in parts):.2f} | {low_errs} | {high_errs} |")

    lines += ["", "Codes reached, in parts, with the production trim's code beside them:", "",
              "| Code | " + " | ".join(f"Self-trim at {temperature} C" for temperature in TEMPERATURES) + " | Production trim |",
              "|---" * (len(TEMPERATURES) + 2) + "|"]
    counts = {temperature: Counter(part["selftrim"][temperature]["code"] for part in parts) for temperature in TEMPERATURES}
    production = Counter(part["code"] for part in parts)
    for code in range(16):
        cells = [counts[temperature][code] for temperature in TEMPERATURES] + [production[code]]
        if any(cells):
            lines.append(f"| {code} | " + " | ".join(str(cell) for cell in cells) + " |")
    differences = Counter(part["selftrim"][27]["code"] - part["code"] for part in parts)
    lines += ["", "At 27 C the self-trim's code less the production trim's code was "
              + ", ".join(f"{difference:+d} in {count}" for difference, count in sorted(differences.items())) + "."]

    lines += ["", "### Worst parts after the self-trim", "",
              "| Supply (V) | Transistors | Resistors | Capacitors | Trimmed at (C) | Code | Production code | cal_err | Error (%) | At code |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    runs = [(part, temperature) for part in parts for temperature in TEMPERATURES]
    runs.sort(key=lambda item: -selftrim_worst(item[0], (item[1],)))
    for part, temperature in runs[:5]:
        run = part["selftrim"][temperature]
        channel, value = max(run["errors"].items(), key=lambda item: abs(item[1]))
        process, resistor, capacitor = part["positions"]
        lines.append(f"| {SUPPLIES[part['supply']]} | {process:+.2f} | {resistor:+.2f} | {capacitor:+.2f} | {temperature} | "
                     f"{run['code']} | {part['code']} | {int(run['err'])} | {value:+.2f} | {channel} |")
    lines.append("")
    return lines


def record(parts, box, samples, dropped, path):
    worst = [worst_error(part) for part in parts]
    lines = ["# Trim over process spread", "",
             f"Generated by `make spread` (tools/spread.py) on commit {provenance.commit_of_tree()}. Do not edit by hand.", "",
             f"The trim procedure ran on the Verilog-A model for {samples} parts at each supply, {len(parts)} in all.",
             "Each part draws its transistor, resistor sheet and MIM capacitance positions uniformly and independently",
             f"between the kit's corners (seed {SEED}). Its model parameters are interpolated between the fitted block",
             "runs at those corners, at its supply and temperature. The part is trimmed at 27 C and held at 0, 27 and",
             "85 C. Errors are the model's f-3dB against each code's target.", "",
             "## Trimmed error at every code", "",
             "| Code | Mean (%) | Sigma (%) | Lowest (%) | Highest (%) |", "|---|---|---|---|---|"]
    for code in CODES:
        values = np.array([part["errors"][temperature, code] for part in parts for temperature in TEMPERATURES])
        lines.append(f"| {code} | {values.mean():+.2f} | {values.std():.2f} | {values.min():+.2f} | {values.max():+.2f} |")
    lines += ["", "## Parts within the limits", "",
              "A part counts as within a limit when every code at 0, 27 and 85 C is.", "",
              "| Supply (V) | Parts | Within 10 % | Within 6 % | Worst (%) |", "|---|---|---|---|---|"]
    for supply, vdd in SUPPLIES.items():
        group = [part for part in parts if part["supply"] == supply]
        worst_here = max(worst_error(part) for part in group)
        lines.append(f"| {vdd} | {len(group)} | {100 * share(group, 10):.1f} % | {100 * share(group, 6):.1f} % | {worst_here:.2f} |")
    lines.append(f"| all | {len(parts)} | {100 * share(parts, 10):.1f} % | {100 * share(parts, 6):.1f} % | {max(worst):.2f} |")
    lines += ["", "The shares hold for this uniform law of the three positions and for no other. A share read as",
              f"100 % over {len(parts)} parts means at least {100 * (1 - 3 / len(parts)):.1f} % at 95 % confidence."]

    refused = [part for part in parts if part["refused"]]
    lines += ["", f"The procedure refused {len(refused)} parts, which count as outside both limits.", "",
              "## Where the trim saturates", "",
              "| Trim code | Parts | Untrimmed scale | Worst error (%) |", "|---|---|---|---|"]
    groups = {"0, saturated": [p for p in parts if p["saturated"] and p["code"] == 0],
              "within range": [p for p in parts if not p["saturated"] and not p["refused"]],
              "15, saturated": [p for p in parts if p["saturated"] and p["code"] == 15]}
    for label, group in groups.items():
        if not group:
            lines.append(f"| {label} | 0 | | |")
            continue
        scales = [part["scale"] for part in group]
        group_worst = max(worst_error(part) for part in group)
        lines.append(f"| {label} | {len(group)} | {min(scales):.3f} to {max(scales):.3f} | {group_worst:.2f} |")
    lines += ["", "The untrimmed scale is the cutoff over its target at the nominal trim code and 27 C, as the",
              "procedure fits it.", "", "## Worst parts", "",
              "| Supply (V) | Transistors | Resistors | Capacitors | Trim code | Scale | Worst error (%) | At |",
              "|---|---|---|---|---|---|---|---|"]
    ranked = sorted(parts, key=lambda part: -worst_error(part))
    for part in ranked[:5]:
        (temperature, code), value = max(part["errors"].items(), key=lambda item: abs(item[1]))
        process, resistor, capacitor = part["positions"]
        lines.append(f"| {SUPPLIES[part['supply']]} | {process:+.2f} | {resistor:+.2f} | {capacitor:+.2f} | {part['code']} | "
                     f"{part['scale']:.3f} | {value:+.2f} | code {code}, {temperature} C |")
    lines += ["", "Positions run from -1 at the fast or low corner to +1 at the slow or high corner.", ""]

    low = [part for part in parts if min(part["margins"].values()) < HEADROOM]
    closest = min(parts, key=lambda part: min(part["margins"].values()))
    at_temperature = min(closest["margins"], key=closest["margins"].get)
    lines += ["## Tuning headroom", "",
              f"The model's vtune came within {1e3 * HEADROOM:.0f} mV of a rail in {len(low)} of {len(parts)} parts. The closest",
              f"was {1e3 * closest['margins'][at_temperature]:.1f} mV at {SUPPLIES[closest['supply']]} V and {at_temperature} C "
              f"(trim code {closest['code']}).", ""]

    lines += ["## Corners of the sampled box", "",
              "The eight corners of the box, every axis at -1 or +1, at each supply. They lie beyond every sample.", "",
              "| Supply (V) | Transistors | Resistors | Capacitors | Trim code | Scale | Worst error (%) | Least headroom (mV) | Self-trim codes at 0, 27, 85 C | Self-trim worst (%) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for part in box:
        (temperature, code), value = max(part["errors"].items(), key=lambda item: abs(item[1]))
        process, resistor, capacitor = part["positions"]
        lines.append(f"| {SUPPLIES[part['supply']]} | {process:+.0f} | {resistor:+.0f} | {capacitor:+.0f} | "
                     f"{part['code']}{', saturated' if part['saturated'] else ''} | {part['scale']:.3f} | "
                     f"{value:+.2f} (code {code}, {temperature} C) | {1e3 * min(part['margins'].values()):.0f} | "
                     f"{', '.join(selftrim_code(part['selftrim'][temperature]) for temperature in TEMPERATURES)} | "
                     f"{selftrim_worst(part):.2f} |")
    lines.append("")
    lines += ["## Loop range", ""]
    if dropped:
        lines += ["The block runs left these trim codes out of the tap line, because their vtune came within 200 mV",
                  "of a rail and the loop had left its range. The model extends the line there, so parts trimmed to",
                  "such a code at such a corner read better on the model than the loop allows.", "",
                  "| Block-run corner | Temperature (C) | Codes left out |", "|---|---|---|"]
        lines += [f"| {point}, {SUPPLIES[supply]} V | {temperature} | {', '.join(str(code) for code in codes)} |"
                  for point, supply, temperature, codes in dropped]
    else:
        lines.append("Every block run kept all four trim codes of its loop within 200 mV of the rails.")
    lines.append("")
    lines += selftrim_lines(parts, target_table.read_middles()[SELFTRIM_CHANNEL])
    path.write_text("\n".join(lines))


def plot(parts, path):
    figure, axis = plotting.axes()
    for saturated, colour, label in ((False, "tab:blue", "trim within range"), (True, "tab:red", "trim saturated")):
        group = [part for part in parts if part["saturated"] == saturated]
        if group:
            axis.scatter([part["scale"] for part in group],
                         [max(part["errors"].values(), key=abs) for part in group], s=6, color=colour, label=label)
    for limit in LIMITS_PCT:
        for sign in (1, -1):
            axis.axhline(sign * limit, color="grey", linewidth=0.6, linestyle="--" if limit < 10 else "-")
    axis.set_xlabel("untrimmed cutoff over target, 27 C")
    axis.set_ylabel("worst trimmed error (%)")
    axis.set_title("Trim over process spread, model, 0 to 85 C, 1.62 to 1.98 V")
    plotting.save(figure, axis, path, "center right")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="folder of the block runs, build/spread")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    arguments = parser.parse_args()

    params = load(arguments.folder)
    osdi_files = sorted((common.ROOT / "build" / "model").glob("*.osdi"))
    if len(osdi_files) != 2:
        raise SpreadError("build/model lacks the compiled model: run make osdi")
    pairs = target_table.read_header()
    positions = np.random.default_rng(SEED).uniform(-1, 1, size=(arguments.samples, 3))
    tasks = [(f"{index:03d}", supply, tuple(float(value) for value in positions[index]), params,
              str(arguments.folder / "parts"), osdi_files, pairs)
             for supply in SUPPLIES for index in range(arguments.samples)]
    corners = [(process, resistor, capacitor) for process in (-1.0, 1.0) for resistor in (-1.0, 1.0) for capacitor in (-1.0, 1.0)]
    tasks += [(f"box{index}", supply, corner, params, str(arguments.folder / "parts"), osdi_files, pairs)
              for supply in SUPPLIES for index, corner in enumerate(corners)]
    started = time.perf_counter()
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run_part, tasks, chunksize=4))
    elapsed = time.perf_counter() - started
    if not all(math.isfinite(value) for part in results for run in part["selftrim"].values() for value in run["errors"].values()):
        raise SpreadError("a part gave no finite error after its self-trim")
    parts = [part for part in results if not part["label"].startswith("box")]
    box = [part for part in results if part["label"].startswith("box")]
    dropped = [(point, supply, temperature, values["loop_codes_dropped"])
               for (point, supply, temperature), values in sorted(params.items()) if values["loop_codes_dropped"]]
    record(parts, box, arguments.samples, dropped, arguments.record)
    plot(parts, arguments.plot)
    print(f"within 10 %: {100 * share(parts, 10):.1f} % of {len(parts)} parts, within 6 %: {100 * share(parts, 6):.1f} %")
    print(f"self-trim within 10 %: {100 * selftrim_share(parts, 10):.1f} %, within 5 %: {100 * selftrim_share(parts, 5):.1f} %,"
          f" worst {max(selftrim_worst(part) for part in parts):.2f} %")
    seconds = [part["seconds"] for part in results]
    print(f"time per part: {np.mean(seconds):.1f} s of one core (longest {max(seconds):.1f} s),"
          f" {elapsed:.0f} s for {len(results)} parts on {arguments.jobs} jobs")
    if not all(math.isfinite(value) for part in results for value in part["errors"].values()):
        raise SpreadError("a part gave no finite error")


if __name__ == "__main__":
    main()
