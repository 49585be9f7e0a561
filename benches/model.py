"""The Verilog-A model, fitted to block runs at the corner, against the transistors' f-3dB after trim."""

import json
import math
import subprocess
import sys

import numpy as np

from tatrim import fit, measure, spice, trim

from benches import common, tracking

VCM = 0.5
GATE_SWEEP = (0.8, 1.8, 0.005)
GATE_AC = 1.3                 # gate voltage of the capacitance reading, near the typical vtune
SWEEP_DROP = 0.002
LOOP_CODES = (0, 5, 10, 15)
TUNE_HEADROOM = 0.2
F_REF = 10e6
CAP_FREQUENCY = 1e6
LEAKAGE_LIMIT = 5e-6
CAP_NODES = ("inp", "inn", "xp", "xn", "sp", "sn", "outp", "outn")
INTERNAL_NODES = ("xp", "xn", "sp", "sn")
CODES = range(5, 11)

# section: cell, amplifier, bias pin, resistors loading each output at code 10
SECTIONS = {
    "q193": ("biquad_q193", "fd_amp", "ib1", 2),      # R2 and the next section's R1
    "q071": ("biquad_q071", "fd_amp_lite", "ib2", 2),
    "q052": ("biquad_q052", "fd_amp_lite", "ib3", 1),  # R2, beside the 1 pF pin load
}


def compile_model(corner):
    """The bench compiles its own copy through make, so it always runs the sources beside it."""
    folder = corner.folder / "osdi"
    result = subprocess.run(["make", "-s", "-C", str(common.ROOT), "osdi", f"OSDI_DIR={folder}"],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    (corner.folder / "osdi.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.NgspiceError(f"make osdi failed, see {corner.folder / 'osdi.log'}")
    files = sorted(folder.glob("*.osdi"))
    if len(files) != 2:
        raise spice.NgspiceError(f"expected two compiled models in {folder}, found {len(files)}")
    return files


# BLOCK RUNS

def gate_sweep(corner, temperature, label):
    """One unit's conductance against gate voltage, both ends at the filter's common mode, and its gate capacitance."""
    name = f"gate_sweep_{label}"
    start, stop, step = GATE_SWEEP
    body = f"""
va a 0 dc {VCM + SWEEP_DROP / 2}
vb b 0 dc {VCM - SWEEP_DROP / 2}
vg g 0 dc {GATE_AC} ac 1
xunit a b mid g g g g g g triode_res
cmid mid 0 38.7f
{common.FAST_SOLVER}
.control
set num_threads=1
set wr_singlescale
dc vg {start} {stop} {step}
let unit = -i(va) / {SWEEP_DROP} / 10
wrdata {name}.txt unit
ac lin 1 {F_REF:g} {F_REF:g}
let cg = -imag(i(vg)) / (2 * pi * {F_REF:g}) / 10
print cg
.endc
"""
    values, _ = spice.run(common.deck(corner, f"{name} at {corner.name}", body, temp=temperature, parents=[]),
                          corner.folder, name, timeout_s=600, expect=["cg"])
    table = spice.read_table(corner.folder / f"{name}.txt", 2)
    return table[:, 0], table[:, 1], values["cg"]


def amplifier_runs(corner, temperature, vtune, label):
    """Each section's amplifier in open loop, unloaded and into its resistive load at code 10."""
    name = f"amplifiers_{label}"
    lines = [common.SUPPLIES, f"vtl vtl 0 dc {vtune:.6f}"]
    nodes = []
    for load in ("u", "l"):
        # the loop's bias pin held where the loop would hold it
        lines += [f"iref{load} 0 iref{load} dc 10u",
                  f"xbias{load} iref{load} ib1{load} ib2{load} ib3{load} ibloop{load} vdd 0 bias",
                  f"vibloop{load} ibloop{load} 0 dc 1"]
        for section, (_, cell, bias, count) in SECTIONS.items():
            tag = f"{section}{load}"
            lines += [f"vi{tag}p i{tag}p 0 dc {VCM} ac 0.5", f"vi{tag}n i{tag}n 0 dc {VCM} ac 0.5 180",
                      f"xamp{tag} i{tag}p i{tag}n o{tag}p o{tag}n vcm {bias}{load} vdd 0 {cell}"]
            if load == "l":
                for index in range(count):
                    for side in ("p", "n"):
                        lines.append(f"xload{tag}{index}{side} o{tag}{side} vcm m{tag}{index}{side} "
                                     "vtl vtl vtl vtl vtl vtl triode_res")
            nodes.append(tag)
    lines.append(".nodeset " + " ".join(f"v(o{tag}{side})={VCM}" for tag in nodes for side in ("p", "n")))
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "op"]
    control += [f"let cm{tag} = (v(o{tag}p) + v(o{tag}n)) / 2 - {VCM}" for tag in nodes]
    control += ["print " + " ".join(f"cm{tag}" for tag in nodes), "ac dec 40 1k 1g"]
    for tag in nodes:
        control += [f"let h{tag} = v(o{tag}p) - v(o{tag}n)", f"wrdata {name}_{tag}.txt real(h{tag}) imag(h{tag})"]
    # input capacitance in operation, each side against the other's antiphase drive
    for tag in nodes:
        control += [f"let cin{tag} = -imag(i(vi{tag}p)) / (2 * pi * frequency) / 0.5",
                    f"meas ac cin_{tag} find cin{tag} at={F_REF:g}"]
    control.append(".endc")
    text = common.deck(corner, f"{name} at {corner.name}", "\n".join(lines + control), temp=temperature, parents=[])
    expect = [f"cm{tag}" for tag in nodes] + [f"cin_{tag}" for tag in nodes]
    values, _ = spice.run(text, corner.folder, name, timeout_s=900, expect=expect)
    for tag in nodes:
        # an open-loop amplifier whose CMFB lost its outputs is no amplifier to fit
        if abs(values[f"cm{tag}"]) > 0.05:
            raise spice.NgspiceError(f"amplifier {tag} settled with its output common mode {values[f'cm{tag}']:+.3f} V off vcm")
    responses = {}
    for tag in nodes:
        table = spice.read_table(corner.folder / f"{name}_{tag}.txt", 3)
        responses[tag] = (table[:, 0], table[:, 1] + 1j * table[:, 2])
    return responses, {tag: values[f"cin_{tag}"] for tag in nodes}, {tag: values[f"cm{tag}"] for tag in nodes}


def capacitance_run(corner, label):
    """Every section's capacitance matrix over its eight signal nodes, less its amplifier's, with no bias current.

    The supply is up and every node sits at its operating DC, but ib is tied
    to vdd and vtune to vss, so every device is off and only capacitance
    remains, with the junctions at their operating bias. An amplifier with no
    current is no model of it in operation, so a bare copy of it is measured
    beside each section and taken out. Its input capacitance in operation
    comes from the amplifier runs instead.
    """
    name = f"capacitances_{label}"
    lines = [common.SUPPLIES]
    amplifier_nodes = ("sp", "sn", "outp", "outn")
    for section, (cell, amplifier, _, _) in SECTIONS.items():
        mids = " ".join(f"m{section}{index}" for index in range(6))
        lines.append(f"x{section} {section}inp {section}inn {section}outp {section}outn 0 0 0 0 0 0 {mids} vcm vdd vdd 0 {cell}")
        lines += [f"cj{section}{index} m{section}{index} 0 38.7f" for index in range(6)]
        for node in CAP_NODES:
            where = f"x{section}.{node}" if node in INTERNAL_NODES else f"{section}{node}"
            lines.append(f"vc{section}{node} {where} 0 dc {VCM} ac 0")
        lines.append(f"xamp{section} amp{section}sp amp{section}sn amp{section}outp amp{section}outn vcm vdd vdd 0 {amplifier}")
        lines += [f"vcamp{section}{node} amp{section}{node} 0 dc {VCM} ac 0" for node in amplifier_nodes]
    control = [".control", "set num_threads=1", "op", "let supply = -i(vdd)", "print supply"]
    names = []
    for driven in CAP_NODES:
        for section in SECTIONS:
            control += [f"alter @vc{section}{node}[acmag]={1 if node == driven else 0}" for node in CAP_NODES]
            control += [f"alter @vcamp{section}{node}[acmag]={1 if node == driven else 0}" for node in amplifier_nodes]
        control.append(f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
        keys = []
        for section in SECTIONS:
            sources = [(f"c{section}_{node}_{driven}", f"vc{section}{node}") for node in CAP_NODES]
            if driven in amplifier_nodes:
                sources += [(f"camp{section}_{node}_{driven}", f"vcamp{section}{node}") for node in amplifier_nodes]
            for key, source in sources:
                control.append(f"let {key} = -imag(i({source})) / (2 * pi * {CAP_FREQUENCY:g})")
                keys.append(key)
        control.append("print " + " ".join(keys))
        names += keys
    control.append(".endc")
    parents = [cell for cell, _, _, _ in SECTIONS.values() if cell in common.PARENTS]
    # At 85 C the off devices of the fast corner leak enough to couple the
    # nodes, so the run is made at 27 C, where only the junctions differ a little.
    text = common.deck(corner, f"{name} at {corner.name}", "\n".join(lines + control), temp=common.TRIM_TEMP,
                       parents=parents)
    values, _ = spice.run(text, corner.folder, name, timeout_s=600, expect=names + ["supply"])
    if abs(values["supply"]) > LEAKAGE_LIMIT:
        raise spice.NgspiceError(f"sections drew {1e6 * values['supply']:.3g} uA with no bias, so their devices were not all off")
    capacitances = {}
    for section in SECTIONS:
        matrix = np.array([[values[f"c{section}_{node}_{driven}"] for driven in CAP_NODES] for node in CAP_NODES])
        for row in amplifier_nodes:
            for column in amplifier_nodes:
                matrix[CAP_NODES.index(row), CAP_NODES.index(column)] -= values[f"camp{section}_{row}_{column}"]
        capacitances[section] = fit.section_capacitances(matrix, CAP_NODES)
    return capacitances


# FIT

def fit_corner(corner, temperature, capacitances, label):
    """Block runs at one temperature and the model parameters fitted to them."""
    gate, conductance, gate_capacitance = gate_sweep(corner, temperature, label)
    law = fit.unit_law(gate, conductance, VCM)
    settled = tracking.settle(corner, LOOP_CODES, temperature, f"loop_{label}")
    # A code whose vtune comes closer than the tuning headroom to a rail has
    # left the loop's range, so its replica no longer meets the tap's line.
    codes = [code for code in LOOP_CODES if min(settled[code]["vtune"], corner.vdd - settled[code]["vtune"]) >= TUNE_HEADROOM]
    dropped = [code for code in LOOP_CODES if code not in codes]
    share = float(np.mean([settled[code]["share"] / settled[code]["chain"] for code in codes]))
    loop = fit.loop(codes, [settled[code]["replica"] for code in codes],
                    [100 * (settled[code]["unit"] / settled[code]["replica"] - 1) for code in codes], share)
    nominal = settled[min(LOOP_CODES, key=lambda code: abs(code - trim.NOMINAL_CODE))]["vtune"]
    responses, input_capacitance, common_mode = amplifier_runs(corner, temperature, nominal, label)
    unit = float(law.conductance(nominal, VCM))
    amplifiers = {}
    for section, (_, _, _, count) in SECTIONS.items():
        freq, unloaded = responses[f"{section}u"]
        _, loaded = responses[f"{section}l"]
        amplifiers[section] = fit.amplifier(freq, unloaded, loaded, 1 / (count * 10 * unit), F_REF)
    loads = {section: dict(values) for section, values in capacitances.items()}
    for section in SECTIONS:
        loads[section]["cs"] += input_capacitance[f"{section}l"]

    figures = {f"law_error_{label}_pct": law.worst_error_pct, f"tap_error_{label}_pct": loop.tap_error_pct,
               f"share_{label}": loop.share,
               f"unit_gate_capacitance_{label}_ff": 1e15 * gate_capacitance,
               f"loop_codes_dropped_{label}": len(dropped)}
    for code in LOOP_CODES:
        predicted = fit.settled_vtune(law, loop, code, VCM)
        figures[f"vtune_error_code{code}_{label}_mv"] = 1e3 * (predicted - settled[code]["vtune"])
    for section, amplifier in amplifiers.items():
        figures |= {f"{section}_a0_{label}": amplifier.a0, f"{section}_fp_{label}_mhz": amplifier.fp / 1e6,
                    f"{section}_rout_{label}_ohm": amplifier.rout,
                    f"{section}_vos_cm_{label}_mv": 1e3 * common_mode[f"{section}l"]}
    figures |= {f"{section}_{key}_{label}_pf": 1e12 * value for section, values in loads.items() for key, value in values.items()}
    params = {
        "unit": {key: getattr(law, key) for key in ("beta", "vt0", "theta", "knee")},
        "loop": {key: getattr(loop, key) for key in ("rtap0", "rtap_step", "share", "d0", "d1", "d2")},
        "sections": {section: loads[section] | {"cg": gate_capacitance, "a0": amplifier.a0, "fp": amplifier.fp,
                                                "rout": amplifier.rout, "vos_cm": common_mode[f"{section}l"]}
                     for section, amplifier in amplifiers.items()},
        "gate_sweep": {"gate": gate.tolist(), "conductance": conductance.tolist()},
        "loop_codes_dropped": dropped,
    }
    return params, figures


def model_cards(params):
    """The .model cards that model/tatrim_model.sp names, from fitted parameters."""
    unit = " ".join(f"{key}={value:.8g}" for key, value in params["unit"].items())
    cards = []
    for section, values in params["sections"].items():
        settings = " ".join(f"{key}={value:.8g}" for key, value in values.items())
        cards.append(f".model section_{section} rauch_section ({unit} {settings})")
    settings = " ".join(f"{key}={value:.8g}" for key, value in params["loop"].items())
    cards.append(f".model loop tuning_loop ({unit} {settings})")
    return "\n".join(cards) + "\n"


# MODEL AC

def model_sweep(folder, osdi_files, cards, name, macros, vdd):
    """AC response and vtune of each model macro in one deck: ({tag: (freq, gain)}, {tag: vtune})."""
    lines = [f"* {name}", f".param vdd={vdd}", f'.include "{common.ROOT}/model/tatrim_model.sp"', cards, common.SUPPLIES]
    lines += [common.ac_macro(tag, code, trim_code, cell="tatrim_model", nodeset=False) for tag, code, trim_code in macros]
    control = [".control", *(f"pre_osdi {path}" for path in osdi_files), "set num_threads=1", "set wr_singlescale",
               "op", "print " + " ".join(f"v(vt{tag})" for tag, _, _ in macros), "ac dec 40 100k 100meg"]
    for tag, _, _ in macros:
        control += [f"let h{tag} = v(o{tag}p) - v(o{tag}n)", f"wrdata {name}_{tag}.txt real(h{tag}) imag(h{tag})"]
    control += [".endc", ".end", ""]
    values, _ = spice.run("\n".join(lines + control), folder, name, timeout_s=300,
                          expect=[f"v(vt{tag})" for tag, _, _ in macros])
    responses = {}
    for tag, _, _ in macros:
        table = spice.read_table(folder / f"{name}_{tag}.txt", 3)
        responses[tag] = (table[:, 0], table[:, 1] + 1j * table[:, 2])
    return responses, {tag: values[f"v(vt{tag})"] for tag, _, _ in macros}


def blocks(corner):
    """Block runs and fits alone at 0, 27 and 85 C, for the trim over process spread."""
    capacitances = capacitance_run(corner, "corner")
    figures = {}
    for temperature in (0.0, 27.0, 85.0):
        label = f"{temperature:.0f}c"
        params, fitted = fit_corner(corner, temperature, capacitances, label)
        (corner.folder / f"params_{label}.json").write_text(json.dumps(params, indent=1))
        figures |= {key: value for key, value in fitted.items() if key.startswith(("law_error", "tap_error", "loop_codes"))}
    common.report(figures)


def main():
    corner = common.Corner()
    if sys.argv[1:] == ["--blocks"]:
        blocks(corner)
        return
    osdi_files = compile_model(corner)
    capacitances = capacitance_run(corner, "corner")
    params, figures = fit_corner(corner, corner.temp, capacitances, "corner")
    cards = model_cards(params)
    (corner.folder / "model_cards.sp").write_text(cards)
    if math.isclose(corner.temp, common.TRIM_TEMP):
        cards27 = cards
    else:
        params27, figures27 = fit_corner(corner, common.TRIM_TEMP, capacitances, "27c")
        cards27 = model_cards(params27)
        figures |= figures27
    (corner.folder / "model_cards_27c.sp").write_text(cards27)

    # TRIM ON THE TRANSISTORS AND ON THE MODEL, AT 27 C
    result, measured = common.trim_step(corner)
    untrimmed, _ = model_sweep(corner.folder, osdi_files, cards27, "model_trim27",
                               [(f"c{code}", code, common.NOMINAL_TRIM) for code in common.TRIM_CODES], corner.vdd)
    modelled = {code: measure.f3db(*untrimmed[f"c{code}"]) for code in common.TRIM_CODES}
    model_result = trim.trim(modelled)
    figures |= {"trim_code": result.code, "model_trim_code": model_result.code}
    figures |= {f"untrimmed_error_code{code}_pct": 100 * (modelled[code] / measured[code] - 1) for code in common.TRIM_CODES}

    # F-3DB AT THE TRIM CODE, MODEL AGAINST TRANSISTORS
    macros = [(f"c{code}", code, result.code) for code in CODES]
    transistors = common.ac_sweep(corner, "trimmed", macros)
    model, vtunes = model_sweep(corner.folder, osdi_files, cards, "model_trimmed", macros, corner.vdd)
    figures["model_vtune_v"] = vtunes["c10"]
    errors = {}
    for code in CODES:
        reference = measure.f3db(*transistors[f"c{code}"])
        errors[code] = 100 * (measure.f3db(*model[f"c{code}"]) / reference - 1)
        figures[f"transistor_f3db_code{code}_mhz"] = reference / 1e6
        figures[f"f3db_error_code{code}_pct"] = errors[code]
    figures["f3db_error_pct"] = max(abs(value) for value in errors.values())
    gain = {code: 20 * np.log10(abs(model[f"c{code}"][1][0]) / abs(transistors[f"c{code}"][1][0])) for code in CODES}
    figures["passband_difference_db"] = max(gain.values(), key=abs)
    common.report(figures)


if __name__ == "__main__":
    main()
