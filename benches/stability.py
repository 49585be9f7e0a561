"""Loop gains of every feedback loop in the macro, by Middlebrook's double injection.

A loop is broken where every one of its paths passes: the amplifier outputs,
between the output stage and all that it drives (the CM sense included), for
the differential and common-mode loops; the loop amplifier output for the
tuning loop; the input gate of the replica servo. The bench simulates
copies of the cells with these probes, so no probe enters the product netlist.
A drawn section is probed inside its flat extraction, whose nets keep their
schematic names (xamp/first_p becomes xamp_first_p).

Beside each amplifier's margin the bench prints its Miller zero, its open-loop
gain into the section's own load and its unity-gain frequency in circuit, and
the section's gain error at code 10. The zero comes from gm of the driver at the
operating point and from the nulling branch's impedance, read through a 0 V
source in series with it at 1 GHz, so the temperature coefficient of the poly
is included. The gain error is 1/(1 + 1/T) at 100 kHz, T being the differential
loop gain: the section's gain against the one it would have with an ideal
amplifier, the source's 50 ohm per side included in biquad_q193.
"""

import re

import numpy as np

from tatrim import measure, spice

from benches import common

CONFIGURATIONS = [(code, trim_code) for code in (5, 10) for trim_code in (0, 15)]
SECTIONS = [("q193", "biquad_q193", "fd_amp"), ("q071", "biquad_q071", "fd_amp_lite"), ("q052", "biquad_q052", "fd_amp_lite")]
SENSE_PREFIX = "xsense"           # CM sense resistors and their bypass stay on the load side
SERVO_DRAIN = "servo_diode"          # the servo pair's input side, xsin1
SERVO_GATE = "replica_mid"
TRIODE_GATES = {"vtune", "g6", "g7", "g8", "g9", "g10"}
AMPLIFIER_NETS = "xamp_"          # nets inside the amplifier of a flat extracted section
SENSE_NETS = "xamp_sense"
SWEEP = "ac dec 20 100 10g"
DRIVE_SWEEP = "ac dec 20 100k 10g"
DRIVER = "xdriver_p"
NULLING = "xnulling_p"
MILLER_NODE = "miller_p"
SECTION_OUTPUTS = [("xdut.a1p", "xdut.a1n"), ("xdut.a2p", "xdut.a2n"), ("op", "on")]
GAIN_FREQUENCY = 1e5
ZERO_FREQUENCY = 1e9
UNITY_READ = 10.0                 # |A| where A f is read as the unity-gain frequency


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match[0]


def probe_lines(load, driver, tag):
    return [f"vprobe_{tag} {load} {driver} dc 0 ac {{inj_v_{tag}}}",
            f"iprobe_{tag} 0 {driver} dc 0 ac {{inj_i_{tag}}}"]


def amplifier_output(words, node):
    """The output stage: every device on the output but the CM sense."""
    return node in words[1:] and not words[0].lower().startswith(SENSE_PREFIX)


def extracted_output(words, node):
    """The output stage in a flat extraction: every MOSFET on the node but the
    triode cells, and any other device from the node into the amplifier but its CM sense."""
    model = next((word for word in words[1:] if word.startswith("sky130_")), None)
    if model is None or node not in words[1:words.index(model)]:
        return False
    terminals = words[1:words.index(model)]
    if "fet" in model:
        drain, gate, source = terminals[:3]
        return node in (drain, source) and gate not in TRIODE_GATES
    others = [net for net in terminals if net != node]
    return any(net.startswith(AMPLIFIER_NETS) and not net.startswith(SENSE_NETS) for net in others)


def transistor_drain(words, node):
    return len(words) > 5 and "fet" in words[5] and words[1] == node


def channel_on(gates=None):
    """A transistor with node on its drain or source, and its gate among gates if
    given. An extraction may list a finger's drain and source either way round."""
    def test(words, node):
        return (len(words) > 5 and "fet" in words[5] and node in (words[1], words[3])
                and (gates is None or words[2] in gates))
    return test


def loop_text(cells, name):
    """The tuning loop to probe, renamed name: its extraction if signoff's netlist holds one, else its schematic."""
    if re.search(r"(?im)^\.subckt\s+tuning_loop\s", cells):
        text = subcircuit(cells, "tuning_loop")
    else:
        text = subcircuit((common.ROOT / "circuits" / "tuning_loop.sp").read_text(), "tuning_loop")
    return re.sub(r"(?im)^(\.(?:subckt|ends)\s+)tuning_loop\b", rf"\g<1>{name}", text)


def split_node(text, node, is_driver, tag):
    """Move node off the driving instances onto node_tag, and probe between the two."""
    moved = 0
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0].lower() == "x" and is_driver(words, node):
            lines[index] = " ".join(word if word != node else f"{node}_{tag}" for word in words)
            moved += 1
    if not moved:
        raise ValueError(f"nothing drives {node}")
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, "\n".join(probe_lines(node, f"{node}_{tag}", tag)))
    return "\n".join(lines)


def series_probe(text, instance, node, tag):
    """Insert a 0 V source between node and instance, so its branch current can be read."""
    pattern = re.compile(rf"(?im)^({re.escape(instance)}\s.*)$")
    match = pattern.search(text)
    if not match or node not in match[1].split()[1:]:
        raise ValueError(f"no instance {instance} on {node} to probe")
    line = " ".join(word if word != node else f"{node}_{tag}" for word in match[1].split())
    return pattern.sub(lambda found: f"{line}\nv{tag} {node} {node}_{tag} dc 0", text, count=1)


def break_gates(text, drain, gate, tag):
    """Move the gate of every transistor on drain and gate onto gate_tag, with the probe between the driver and it."""
    moved = 0
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if channel_on({gate})(words, drain):
            words[2] = f"{gate}_{tag}"
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise ValueError(f"no transistor on {drain} with its gate on {gate} to break")
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, "\n".join(probe_lines(f"{gate}_{tag}", gate, tag)))
    return "\n".join(lines)


def break_gate(text, instance, tag):
    """Move the gate of instance onto gate_tag, with the probe between the driver and it."""
    pattern = re.compile(rf"(?im)^({re.escape(instance)}\s+\S+\s+)(\S+)(\s.*)$")
    match = pattern.search(text)
    if not match:
        raise ValueError(f"no instance {instance} to break")
    gate = match[2]
    probe = "\n".join(probe_lines(f"{gate}_{tag}", gate, tag))
    return pattern.sub(lambda found: f"{found[1]}{gate}_{tag}{found[3]}\n{probe}", text, count=1), gate


class Probe:
    """One side of a broken loop, seen through whichever of its nodes is internal.

    A port takes its parent's name after flattening, so the other side's voltage is
    the internal one plus or minus the injected voltage.
    """

    def __init__(self, path, node, tag, internal_is_load):
        self.tag = tag
        self.node = f"v({path}.{node}_{tag})"
        self.internal_is_load = internal_is_load
        self.current = f"i(v.{path}.vprobe_{tag})"
        # the injection sources after flattening, whose AC magnitudes alter sets
        self.sources = {"v": f"v.{path}.vprobe_{tag}", "i": f"i.{path}.iprobe_{tag}"}


class AmplifierProbe:
    """Where the drive sweep reads one amplifier: its nets, its driver fingers and the nulling branch."""

    def __init__(self, output, first, zero_current, drivers):
        self.output = f"v({output})"
        self.first = f"v({first})"
        self.zero_current = f"i(v.{zero_current})"
        self.gm = " + ".join(f"@m.{driver}.msky130_fd_pr__nfet_01v8_lvt[gm]" for driver in drivers)


def extracted_amplifier(text, path, index):
    """Probe the nulling branch and name the driver fingers of a flat extracted section."""
    nulling = None
    drivers = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_")), "")
        terminals = words[1:words.index(model)] if model else []
        if "res_high_po" in model and {AMPLIFIER_NETS + MILLER_NODE, AMPLIFIER_NETS + "first_p"} <= set(terminals):
            nulling = words[0]
        if "nfet" in model and terminals[1] == AMPLIFIER_NETS + "first_p" and f"outp_s{index}p" in (terminals[0], terminals[2]):
            drivers.append(f"{path}.{words[0].lower()}")
    if nulling is None or not drivers:
        raise ValueError(f"section {index}: no nulling resistor or driver found in the extraction")
    text = series_probe(text, nulling, AMPLIFIER_NETS + MILLER_NODE, f"zero{index}")
    return text, AmplifierProbe(f"{path}.outp_s{index}p", f"{path}.{AMPLIFIER_NETS}first_p", f"{path}.vzero{index}", drivers)


def probed_netlist(corner):
    """Probe copies of the amplifiers, sections and tuning loop, and the loops they open."""
    cells = corner.netlist.read_text()
    top = (common.ROOT / "circuits" / "tatrim.sp").read_text()
    texts, loops, amplifiers = [], {}, []
    for index, (name, section, amplifier) in enumerate(SECTIONS, start=1):
        drawn = re.search(rf"(?im)^\.subckt\s+{section}\s", cells) is not None
        if drawn:
            copy = subcircuit(cells, section)
            copy = re.sub(rf"(?im)^(\.(?:subckt|ends)\s+){section}\b", rf"\g<1>{section}_probe{index}", copy)
            top = re.sub(rf"(?im)^(xs{index}\s.*\s){section}\s*$", rf"\g<1>{section}_probe{index}", top)
            path, is_driver = f"xdut.xs{index}", extracted_output
        else:
            copy = subcircuit(cells, amplifier)
            copy = re.sub(rf"(?im)^(\.(?:subckt|ends)\s+){amplifier}\b", rf"\g<1>{amplifier}_probe{index}", copy)
            path, is_driver = f"xdut.xs{index}.xamp", amplifier_output
        sides = []
        for node, side in (("outp", "p"), ("outn", "n")):
            copy = split_node(copy, node, is_driver, f"s{index}{side}")
            sides.append(Probe(path, node, f"s{index}{side}", internal_is_load=False))
        if drawn:
            copy, amplifier_probe = extracted_amplifier(copy, path, index)
        else:
            copy = series_probe(copy, NULLING, MILLER_NODE, f"zero{index}")
            amplifier_probe = AmplifierProbe(f"{path}.outp_s{index}p", f"{path}.first_p", f"{path}.vzero{index}",
                                             [f"{path}.{DRIVER}"])
        amplifiers.append(amplifier_probe)
        loops[f"{name}_diff"] = (sides, [1, -1])
        loops[f"{name}_cm"] = (sides, [1, 1])
        texts.append(copy)
        if not drawn:
            biquad = (common.ROOT / "circuits" / f"{section}.sp").read_text()
            texts.append(re.sub(rf"(?im)^(xamp\s.*\s){amplifier}\s*$", rf"\g<1>{amplifier}_probe{index}", biquad))
    loop = loop_text(cells, "tuning_loop_probe")
    top = re.sub(r"(?im)^(xloop\s.*\s)tuning_loop\s*$", r"\g<1>tuning_loop_probe", top)
    loop = split_node(loop, "vtune", channel_on(), "tune")
    loops["tune"] = ([Probe("xdut.xloop", "vtune", "tune", internal_is_load=False)], [1])
    loop = break_gates(loop, SERVO_DRAIN, SERVO_GATE, "servo")
    loops["servo"] = ([Probe("xdut.xloop", SERVO_GATE, "servo", internal_is_load=True)], [1])
    texts.append(loop)
    texts.append((common.ROOT / "circuits" / "selftrim_idle.sp").read_text())
    texts.append(top)
    return "\n".join(texts), loops, amplifiers


def solved_nodesets(corner, name, lines):
    """A .nodeset of every node at its solved operating point.

    Every AC sweep solves its operating point again. From the bench's partial
    .nodeset each took dynamic gmin stepping (about 4 s); from the solved point
    the direct Newton iteration converges without stepping. On loops_c5_t0 at
    tt the sweeps read the same as before within 1e-11 of full scale.
    """
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "op", "print all", ".endc"]
    text = "\n".join([f"* {name}_op at {corner.name}", *lines, common.nodesets("xdut", "op", "on"), *control, ".end", ""])
    values, _ = spice.run(text, corner.folder, f"{name}_op", timeout_s=1800, expect=["vt"])
    # branch currents and device-internal nodes carry a '#'
    nodes = {node: value for node, value in values.items() if "#" not in node}
    return "\n".join(f".nodeset v({node})={value:.10g}" for node, value in sorted(nodes.items()))


def run_configuration(corner, code, trim_code, probes, loops, amplifiers):
    name = f"loops_c{code}_t{trim_code}"
    tags = sorted({probe.tag for sides, _ in loops.values() for probe in sides})
    channels, trims = common.static_pins(code, trim_code)
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', probes]
    lines.append(".param " + " ".join(f"inj_v_{tag}=0 inj_i_{tag}=0" for tag in tags))
    lines.append(common.SUPPLIES)
    lines.append(f"""vsp sp 0 dc 0.5 ac 0
vsn sn 0 dc 0.5 ac 0
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u
xdut ip in op on vdd 0 iref vcm {channels} {trims} vt{common.selftrim_rest()} tatrim
clp op 0 1p
cln on 0 1p""")
    lines.append(solved_nodesets(corner, name, lines))
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "op", "print v(vt)"]
    for index, amplifier in enumerate(amplifiers, start=1):
        control.append(f"let gm2_s{index} = {amplifier.gm}")
        control.append(f"print gm2_s{index}")
    # alter sets a source's AC magnitude without the reparse that alterparam
    # needs; each sweep still solves its own operating point
    sources = {probe.tag: probe.sources for sides, _ in loops.values() for probe in sides}
    quiet = [f"alter @{sources[tag][kind]}[acmag]=0" for tag in tags for kind in "vi"]
    for loop, (sides, signs) in loops.items():
        for kind in ("v", "i"):
            control += quiet
            control += [f"alter @{probe.sources[kind]}[acmag]={sign}" for probe, sign in zip(sides, signs)]
            control.append(SWEEP)
            columns = " ".join(f"real({vector}) imag({vector})" for probe in sides for vector in (probe.node, probe.current))
            control.append(f"wrdata {name}_{loop}_{kind}.txt {columns}")

    # SECTIONS DRIVEN FROM THE SOURCE
    control += quiet
    control += ["alter @vsp[acmag]=0.5", "alter @vsn[acmag]=-0.5", DRIVE_SWEEP]
    columns = ["v(sp)", "v(sn)"]
    for index, ((out_p, out_n), amplifier) in enumerate(zip(SECTION_OUTPUTS, amplifiers), start=1):
        path = f"xdut.xs{index}"
        columns += [f"v({path}.sp)", f"v({path}.sn)", f"v({out_p})", f"v({out_n})",
                    amplifier.output, amplifier.first, amplifier.zero_current]
    control.append(f"wrdata {name}_drive.txt " + " ".join(f"real({c}) imag({c})" for c in columns))
    control.append(".endc")
    text = "\n".join([f"* {name} at {corner.name}", *lines, *control, ".end", ""])
    gm_names = [f"gm2_s{index}" for index in range(1, len(SECTIONS) + 1)]
    operating_point, _ = spice.run(text, corner.folder, name, timeout_s=3600, expect=["v(vt)", *gm_names])

    results = {}
    for loop, (sides, signs) in loops.items():
        data = {}
        for kind in ("v", "i"):
            table = spice.read_table(corner.folder / f"{name}_{loop}_{kind}.txt", 1 + 4 * len(sides))
            frequency = table[:, 0]
            values = table[:, 1::2] + 1j * table[:, 2::2]
            injected = np.array(signs, dtype=float) * (kind == "v")
            load, driver, current = 0, 0, 0
            # each side weighted by the sign of its injection: the mode's own quantities
            for index, (probe, sign) in enumerate(zip(sides, signs)):
                internal = values[:, 2 * index]
                if probe.internal_is_load:
                    load, driver = load + sign * internal, driver + sign * (internal - injected[index])
                else:
                    load, driver = load + sign * (internal + injected[index]), driver + sign * internal
                current = current + sign * values[:, 2 * index + 1]
            data[kind] = (load, driver, current)
        load, driver, _ = data["v"]
        voltage_ratio = -driver / load
        _, _, current = data["i"]
        injected = float(len(signs))
        current_ratio = (injected + current) / (-current)
        gain = measure.middlebrook(voltage_ratio, current_ratio)
        try:
            results[loop] = measure.phase_margin(frequency, gain)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"loop {loop} at code {code}, trim {trim_code}: {error}") from None
        if loop.endswith("_diff"):
            results[f"{loop}_gain"] = gain_error_db(frequency, gain)

    table = spice.read_table(corner.folder / f"{name}_drive.txt", 1 + 2 * (2 + 7 * len(SECTIONS)))
    drive = amplifier_figures(table, [operating_point[gm] for gm in gm_names])
    for (section, _, _), figures in zip(SECTIONS, drive):
        results[f"{section}_amp"] = figures
    return results


def gain_error_db(frequency, loop_gain):
    """Section gain against its ideal, 20 log |T / (1 + T)|, at GAIN_FREQUENCY."""
    at = complex(np.interp(np.log(GAIN_FREQUENCY), np.log(frequency), loop_gain.real),
                 np.interp(np.log(GAIN_FREQUENCY), np.log(frequency), loop_gain.imag))
    return float(20 * np.log10(abs(at / (1 + at))))


def refused_ratio(numerator, denominator):
    """numerator / denominator, nan wherever the denominator is zero.

    Far above the crossover the amplifier input of the last section rounds to
    exactly zero in the table (about 5 GHz and up at tt). Those points are left
    as nan so that no figure can be read from them.
    """
    ratio = np.full(np.shape(denominator), np.nan, dtype=complex)
    usable = denominator != 0
    ratio[usable] = numerator[usable] / denominator[usable]
    return ratio


def amplifier_figures(table, gm2_values):
    """Per section: open-loop gain and section gain at GAIN_FREQUENCY, unity-gain frequency, Miller zero."""
    frequency = table[:, 0]
    values = table[:, 1::2] + 1j * table[:, 2::2]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("drive sweep frequencies are not increasing")
    low = int(np.argmin(abs(np.log(frequency / GAIN_FREQUENCY))))
    high = int(np.argmin(abs(np.log(frequency / ZERO_FREQUENCY))))
    section_input = values[:, 0] - values[:, 1]
    figures = []
    for index, gm2 in enumerate(gm2_values):
        section = f"section {index + 1}"
        columns = values[:, 2 + 7 * index: 9 + 7 * index]
        amplifier_input = columns[:, 0] - columns[:, 1]
        output = columns[:, 2] - columns[:, 3]
        open_loop = abs(refused_ratio(output, amplifier_input))
        below = np.nonzero(open_loop < UNITY_READ)[0]
        if below.size == 0 or below[0] == 0:
            raise measure.MeasurementError(f"{section}: |A| never falls through {UNITY_READ}")
        refused = np.nonzero(np.isnan(open_loop[:below[0] + 1]))[0]
        if refused.size or np.isnan(open_loop[low]):
            point = refused[0] if refused.size else low
            raise measure.MeasurementError(f"{section}: the amplifier input is zero at {frequency[point]:g} Hz,"
                                           " where the open-loop gain is needed")
        pair = slice(below[0] - 1, below[0] + 1)
        crossing = np.interp(0.0, -np.log(open_loop[pair] / UNITY_READ), np.log(frequency[pair]))
        section_gain = refused_ratio(output[low:low + 1], section_input[low:low + 1])[0]
        if np.isnan(section_gain) or section_gain == 0:
            raise measure.MeasurementError(f"{section}: no section gain at {frequency[low]:g} Hz")
        # nulling branch: Z = Rz + 1 / (s Cc), read where the two terms are comparable
        if columns[high, 6] == 0:
            raise measure.MeasurementError(f"{section}: no current in the nulling branch at {frequency[high]:g} Hz")
        branch = (columns[high, 4] - columns[high, 5]) / columns[high, 6]
        nulling = branch.real
        miller = -1 / (2 * np.pi * frequency[high] * branch.imag)
        if not (gm2 > 0 and nulling > 0 and miller > 0):
            raise measure.MeasurementError(f"section {index + 1}: gm2 {gm2}, Rz {nulling}, Cc {miller} are not all positive")
        difference = nulling - 1 / gm2
        zero = 1 / (2 * np.pi * miller * difference) if difference != 0 else np.inf
        figures.append({
            "aol_db": float(20 * np.log10(open_loop[low])),
            "gain_db": float(20 * np.log10(abs(section_gain))),
            "amp_ugf_mhz": float(UNITY_READ * np.exp(crossing) / 1e6),
            "zero_mhz": float(zero / 1e6),
            "rz_ohm": float(nulling),
            "inv_gm2_ohm": float(1 / gm2),
            "cc_pf": float(miller * 1e12),
        })
        section_input = output
    return figures


def main():
    corner = common.Corner()
    probes, loops, amplifier_probes = probed_netlist(corner)
    worst, amplifiers = {}, {name: {} for name, _, _ in SECTIONS}
    for code, trim_code in CONFIGURATIONS:
        results = run_configuration(corner, code, trim_code, probes, loops, amplifier_probes)
        for loop in loops:
            ugf, margin = results[loop]
            if loop not in worst or margin < worst[loop][1]:
                worst[loop] = (ugf, margin, code, trim_code)
        for name, _, _ in SECTIONS:
            amplifiers[name][(code, trim_code)] = dict(results[f"{name}_amp"], gain_error_db=results[f"{name}_diff_gain"])
    figures = {}
    for loop, (ugf, margin, code, trim_code) in worst.items():
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_ugf_mhz"] = ugf / 1e6
        figures[f"{loop}_worst_code"] = code
        figures[f"{loop}_worst_trim"] = trim_code
        if loop.endswith("_diff"):
            # the zero and its parts at the configuration of the worst margin
            at_worst = amplifiers[loop[:-len("_diff")]][(code, trim_code)]
            for key in ("zero_mhz", "rz_ohm", "inv_gm2_ohm", "cc_pf"):
                figures[f"{loop}_{key}"] = at_worst[key]
    for name, by_configuration in amplifiers.items():
        at_code_10 = [figures_here for (code, _), figures_here in by_configuration.items() if code == 10]
        figures[f"{name}_aol_db"] = min(item["aol_db"] for item in at_code_10)
        figures[f"{name}_gain_error_db"] = min(item["gain_error_db"] for item in at_code_10)
        figures[f"{name}_gain_db"] = min(item["gain_db"] for item in at_code_10)
        figures[f"{name}_amp_ugf_mhz"] = min(item["amp_ugf_mhz"] for item in by_configuration.values())
    figures["pm_diff_deg"] = min(worst[f"{name}_diff"][1] for name, _, _ in SECTIONS)
    figures["pm_cm_deg"] = min(worst[f"{name}_cm"][1] for name, _, _ in SECTIONS)
    figures["pm_tune_deg"] = min(worst["tune"][1], worst["servo"][1])
    common.report(figures)


if __name__ == "__main__":
    main()
