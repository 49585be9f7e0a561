"""Loop gains of every feedback loop in the macro, by Middlebrook's double injection.

A loop is broken where every one of its paths passes: the amplifier outputs,
between the output stage and all that it drives (the CM sense included), for
the differential and common-mode loops; the loop amplifier output for the
tuning loop; the input gate of the replica servo. The bench simulates
copies of the cells with these probes, so no probe enters the product netlist.
A drawn section is probed inside its flat extraction, whose nets keep their
schematic names (xamp/first_p becomes xamp_first_p).
"""

import re

import numpy as np

from tatrim import measure, spice

from benches import common

CONFIGURATIONS = [(code, trim_code) for code in (5, 10) for trim_code in (0, 15)]
SECTIONS = [("q193", "biquad_q193", "fd_amp"), ("q071", "biquad_q071", "fd_amp_lite"), ("q052", "biquad_q052", "fd_amp_lite")]
SENSE_PREFIX = "xsense"           # CM sense resistors and their bypass stay on the load side
SERVO_INPUT = "xsin1"
TRIODE_GATES = {"vtune", "g6", "g7", "g8", "g9", "g10"}
AMPLIFIER_NETS = "xamp_"          # nets inside the amplifier of a flat extracted section
SENSE_NETS = "xamp_sense"
SWEEP = "ac dec 20 100 10g"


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


def probed_netlist(corner):
    """Probe copies of the amplifiers, sections and tuning loop, and the loops they open."""
    cells = corner.netlist.read_text()
    top = (common.ROOT / "circuits" / "tatrim.sp").read_text()
    texts, loops = [], {}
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
        loops[f"{name}_diff"] = (sides, [1, -1])
        loops[f"{name}_cm"] = (sides, [1, 1])
        texts.append(copy)
        if not drawn:
            biquad = (common.ROOT / "circuits" / f"{section}.sp").read_text()
            texts.append(re.sub(rf"(?im)^(xamp\s.*\s){amplifier}\s*$", rf"\g<1>{amplifier}_probe{index}", biquad))
    loop = (common.ROOT / "circuits" / "tuning_loop.sp").read_text()
    loop = split_node(loop, "vtune", transistor_drain, "tune")
    loops["tune"] = ([Probe("xdut.xloop", "vtune", "tune", internal_is_load=False)], [1])
    loop, gate = break_gate(loop, SERVO_INPUT, "servo")
    loops["servo"] = ([Probe("xdut.xloop", gate, "servo", internal_is_load=True)], [1])
    texts.append(loop)
    texts.append(top)
    return "\n".join(texts), loops


def run_configuration(corner, code, trim_code, probes, loops):
    name = f"loops_c{code}_t{trim_code}"
    tags = sorted({probe.tag for sides, _ in loops.values() for probe in sides})
    channels, trims = common.static_pins(code, trim_code)
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', probes]
    lines.append(".param " + " ".join(f"inj_v_{tag}=0 inj_i_{tag}=0" for tag in tags))
    lines.append(common.SUPPLIES)
    lines.append(f"""vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u
xdut ip in op on vdd 0 iref vcm {channels} {trims} vt tatrim
clp op 0 1p
cln on 0 1p""")
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "op", "print v(vt)"]
    for loop, (sides, signs) in loops.items():
        for kind in ("v", "i"):
            control += [f"alterparam inj_{other}_{tag}=0" for tag in tags for other in "vi"]
            control += [f"alterparam inj_{kind}_{probe.tag}={sign}" for probe, sign in zip(sides, signs)]
            control += ["reset", SWEEP]
            columns = " ".join(f"real({vector}) imag({vector})" for probe in sides for vector in (probe.node, probe.current))
            control.append(f"wrdata {name}_{loop}_{kind}.txt {columns}")
    control.append(".endc")
    text = "\n".join([f"* {name} at {corner.name}", *lines, *control, ".end", ""])
    spice.run(text, corner.folder, name, timeout_s=3600, expect=["v(vt)"])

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
    return results


def main():
    corner = common.Corner()
    probes, loops = probed_netlist(corner)
    worst = {}
    for code, trim_code in CONFIGURATIONS:
        for loop, (ugf, margin) in run_configuration(corner, code, trim_code, probes, loops).items():
            if loop not in worst or margin < worst[loop][1]:
                worst[loop] = (ugf, margin, code, trim_code)
    figures = {}
    for loop, (ugf, margin, code, trim_code) in worst.items():
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_ugf_mhz"] = ugf / 1e6
        figures[f"{loop}_worst_code"] = code
        figures[f"{loop}_worst_trim"] = trim_code
    figures["pm_diff_deg"] = min(worst[f"{name}_diff"][1] for name, _, _ in SECTIONS)
    figures["pm_cm_deg"] = min(worst[f"{name}_cm"][1] for name, _, _ in SECTIONS)
    figures["pm_tune_deg"] = min(worst["tune"][1], worst["servo"][1])
    common.report(figures)


if __name__ == "__main__":
    main()
