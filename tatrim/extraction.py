"""Parallel fingers of a flat extracted netlist merged into one instance each."""

import re
import sys
from pathlib import Path

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt")
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)
JUNCTIONS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ExtractionError(ValueError):
    pass


def number(text, what):
    found = NUMBER.match(text)
    if not found:
        raise ExtractionError(f"{what} is not a number")
    mantissa, suffix = found.groups()
    return float(mantissa) * (SCALES[suffix.lower()] if suffix else 1.0)


def parse_instance(line):
    """(name, nets, model, parameters) of one X line."""
    words = line.split()
    parameters = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = number(value, f"parameter {word} of {words[0]}")
        elif parameters:
            raise ExtractionError(f"net {word} of {words[0]} follows its parameters")
        else:
            nets.append(word)
    if len(nets) < 2:
        raise ExtractionError(f"instance {words[0]} has no model")
    return words[0], nets[:-1], nets[-1], parameters


def group_key(nets, model, parameters):
    """Fingers merge where model, nets, W and L agree. A MOSFET's drain and source
    may come in either order, so they are sorted and the junctions follow them."""
    if model in MOSFETS:
        if len(nets) != 4 or not all(key in parameters for key in ("w", "l", *JUNCTIONS)):
            raise ExtractionError(f"MOSFET of {model} without four nets, W, L and junctions")
        drain, gate, source, body = nets
        junctions = [parameters[key] for key in JUNCTIONS]
        if source < drain:
            drain, source = source, drain
            junctions = [junctions[1], junctions[0], junctions[3], junctions[2]]
        return (model, drain, gate, source, body, parameters["w"], parameters["l"]), junctions
    if model in CAPACITORS:
        if len(nets) != 2 or not all(key in parameters for key in ("w", "l")):
            raise ExtractionError(f"capacitor of {model} without two plates, W and L")
        return (model, *nets, parameters["w"], parameters["l"]), []
    return None, None


def value(number):
    return f"{number:.10g}"


def merged_line(name, key, junctions):
    """One instance of count identical fingers: m multiplies them, and mult sets the
    kit's mismatch to that of the whole area, since m copies share one draw."""
    count = len(junctions)
    model, *nets, width, length = key
    words = [name, *nets, model, f"w={value(width)}", f"l={value(length)}"]
    if model in MOSFETS:
        means = [sum(finger[index] for finger in junctions) / count for index in range(4)]
        words += [f"{label}={value(mean)}" for label, mean in zip(JUNCTIONS, means)]
    if count > 1:
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def merge(text):
    """The netlist with every group of parallel identical fingers as one instance.

    Averaging each group's junction areas and perimeters keeps their sums, and
    the junction model is linear in both, so the merge is exact in a
    capacitance-only extraction. Everything else is copied in its order.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("no .ends in the extracted netlist")
    groups = {}
    order = []
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise ExtractionError("continuation lines are not expected in a flat extraction")
        if line[:1] not in ("X", "x"):
            kept.append(line)
            continue
        name, nets, model, parameters = parse_instance(line)
        key, junctions = group_key(nets, model, parameters)
        if key is None:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
            kept.append(key)
        groups[key][1].append(junctions)
    result = ["* parallel fingers merged by tatrim.extraction"]
    for item in kept:
        if isinstance(item, tuple):
            name, junctions = groups[item]
            result.append(merged_line(name, item, junctions))
        else:
            result.append(item)
    return "\n".join(result) + "\n"


def count_devices(text):
    """Instances and the fingers they stand for, by m."""
    instances = fingers = 0
    for line in text.splitlines():
        if line[:1] in ("X", "x"):
            instances += 1
            found = re.search(r"\bm=(\d+)", line)
            fingers += int(found.group(1)) if found else 1
    return instances, fingers


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m tatrim.extraction EXTRACTED MERGED")
    source, target = map(Path, arguments)
    text = source.read_text()
    merged = merge(text)
    before, after = count_devices(text), count_devices(merged)
    if before[1] != after[1]:
        raise ExtractionError(f"{before[1]} fingers in, {after[1]} out")
    target.write_text(merged)
    print(f"{source.name}: {before[0]} instances merged to {after[0]} -> {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
