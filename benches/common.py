"""Testbench pieces shared by the command benches: the macro in its bench, and the trim step."""

import os
import re
from pathlib import Path

from tatrim import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["selftrim_idle", "tuning_loop", "tatrim"]
TRIM_CODES = (5, 8, 10)
NOMINAL_TRIM = 7
TRIM_TEMP = 27.0
IREF = 10e-6


class Corner:
    """The conditions that signoff hands a command bench."""

    def __init__(self):
        self.header, self.netlist = spice.signoff_inputs()
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        # `--at iref=...` moves the bench current of the held runs, never that of the trim
        self.iref = float(os.environ.get("SIGNOFF_IREF", IREF))


def defined(netlist):
    """Subcircuits that a netlist defines, lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def deck(corner, title, body, temp=None, parents=PARENTS):
    """A whole deck: the corner's models and cells, the macro's upper levels, then the bench.

    A level that signoff's netlist already holds, drawn and extracted, is not included again.
    """
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    drawn = defined(corner.netlist)
    lines += [f'.include "{ROOT}/circuits/{name}.sp"' for name in parents if name.lower() not in drawn]
    if temp is not None:
        # a second .temp after the header wins, so the trim step runs at 27 C
        lines.append(f".temp {temp}")
    lines += [body, ".end", ""]
    return "\n".join(lines)


def macro_ports(cell="tatrim", source=None):
    """Ports of the macro that a deck instantiates: the netlist's own where it holds one, else the schematic's."""
    if source is not None:
        sources = [Path(source)]
    else:
        sources = [Path(os.environ["SIGNOFF_NETLIST"])] if os.environ.get("SIGNOFF_NETLIST") else []
    for path in sources + [ROOT / f"circuits/{cell}.sp", ROOT / f"model/{cell}.sp"]:
        if not path.is_file():
            continue
        text = re.sub(r"\n\+", " ", path.read_text())
        found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
        if found:
            return found.group(1).split()
    raise ValueError(f"no subcircuit {cell}")


def selftrim_rest(tag="", cell="tatrim", source=None):
    """The self-trim pins at rest, for a macro that has them: cal_clk, cal_en, rst_n and trim_src low."""
    if "cal_clk" not in macro_ports(cell, source):
        return ""
    return f" 0 0 0 0 cd{tag} ce{tag} cc{tag}0 cc{tag}1 cc{tag}2 cc{tag}3"


def macro_at_rest(channels, trims, cell="tatrim", rest=None):
    """The source at rest through 50 ohm a side, iref, the macro and its 1 pF loads."""
    rest = selftrim_rest(cell=cell) if rest is None else rest
    return f"""vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u
xdut ip in op on vdd 0 iref vcm {channels} {trims} vt{rest} {cell}
clp op 0 1p
cln on 0 1p"""


def pins_high(code):
    """Thermometer channel pins for a cutoff of code MHz: code - 5 pins high."""
    if code not in range(5, 11):
        raise ValueError(f"channel code {code} is outside 5 to 10")
    return [index < code - 5 for index in range(5)]


def trim_bits(code):
    return [(code >> bit) & 1 == 1 for bit in range(4)]


def static_pins(code, trim_code):
    """Channel and trim pins tied straight to the rails, for AC and noise runs."""
    channels = " ".join("vdd" if high else "0" for high in pins_high(code))
    trims = " ".join("vdd" if high else "0" for high in trim_bits(trim_code))
    return channels, trims


def nodesets(instance, out_p, out_n):
    """Start the operating point with every section output and amplifier input at the common mode.

    fd_amp_lite has a second, latched state with its outputs at vdd and its
    tail out of headroom, and a plain operating point can land there. The
    function bench shows the start from power-up.
    """
    nodes = [f"{instance}.a1p", f"{instance}.a1n", f"{instance}.a2p", f"{instance}.a2n", out_p, out_n]
    nodes += [f"{instance}.xs{index}.{side}" for index in (1, 2, 3) for side in ("sp", "sn")]
    # The drawn macro's flat extraction names them xs1_sp and so on. ngspice
    # passes over a node set that the netlist lacks, so both names are given.
    nodes += [f"{instance}.xs{index}_{side}" for index in (1, 2, 3) for side in ("sp", "sn")]
    return ".nodeset " + " ".join(f"v({node})=0.5" for node in nodes) + "\n"


def ac_macro(tag, code, trim_code, cell="tatrim", nodeset=True, iref=IREF):
    """One macro driven by a 100 ohm differential source with an AC input of 1 V differential."""
    channels, trims = static_pins(code, trim_code)
    return f"""
* MACRO {tag}: CODE {code}, TRIM {trim_code}
vs{tag}p s{tag}p 0 dc 0.5 ac 0.5
vs{tag}n s{tag}n 0 dc 0.5 ac 0.5 180
rs{tag}p s{tag}p i{tag}p 50
rs{tag}n s{tag}n i{tag}n 50
iref{tag} 0 iref{tag} dc {iref:.6g}
xdut{tag} i{tag}p i{tag}n o{tag}p o{tag}n vdd 0 iref{tag} vcm {channels} {trims} vt{tag}{selftrim_rest(tag, cell)} {cell}
cl{tag}p o{tag}p 0 1p
cl{tag}n o{tag}n 0 1p
""" + (nodesets(f"xdut{tag}", f"o{tag}p", f"o{tag}n") if nodeset else "")


# KLU halves the run time of op, AC and transient runs. It breaks .noise, which keeps the default.
FAST_SOLVER = ".option klu"

SUPPLIES = """
* SUPPLIES
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5
"""


def ac_sweep(corner, name, macros, temp=None, iref=IREF):
    """AC response of each macro, one deck apiece: {tag: (freq, complex differential gain)}.

    Macros sharing one deck slow the operating point down more than they save.
    The AC analysis solves its own operating point, so a separate op would
    double the run time; a bench that needs a DC value takes it from an op run.
    """
    responses = {}
    for tag, code, trim_code in macros:
        run = f"{name}_{tag}"
        control = [".control", "set num_threads=1", "set wr_singlescale",
                   "ac dec 40 100k 100meg", f"let h = v(o{tag}p) - v(o{tag}n)", f"wrdata {run}.txt real(h) imag(h)", ".endc"]
        body = [SUPPLIES, ac_macro(tag, code, trim_code, iref=iref), FAST_SOLVER, *control]
        text = deck(corner, f"{run} at {corner.name}", "\n".join(body), temp)
        spice.run(text, corner.folder, run, timeout_s=1800)
        table = spice.read_table(corner.folder / f"{run}.txt", 3)
        responses[tag] = (table[:, 0], table[:, 1] + 1j * table[:, 2])
    return responses


def trim_step(corner):
    """The production trim: f-3dB at codes 5, 8 and 10 with the nominal trim code at 27 C."""
    macros = [(f"c{code}", code, NOMINAL_TRIM) for code in TRIM_CODES]
    responses = ac_sweep(corner, "trim27", macros, temp=TRIM_TEMP)
    measured = {code: measure.f3db(*responses[f"c{code}"]) for code in TRIM_CODES}
    return trim.trim(measured), measured


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def tran_macro(tag, code, trim_code, tones, supply_ramp=None, switch=None, nodeset=True):
    """One macro for a transient: tones is a list of (frequency, peak differential volts).

    Trim pins are tied to the supply node. With switch = (time, code) the channel
    pins move from code to the new code through 1 ns edges and a 100 ohm driver.
    """
    lines = [f"* MACRO {tag}: CODE {code}, TRIM {trim_code}"]
    for side, sign in (("p", 1), ("n", -1)):
        node = f"s{tag}{side}"
        for index, (frequency, peak) in enumerate(tones):
            nxt = f"{node}{index + 1}" if index + 1 < len(tones) else f"{node}cm"
            phase = 0 if sign > 0 else 180
            lines.append(f"vt{tag}{side}{index} {node if index == 0 else node + str(index)} {nxt} "
                         f"dc 0 sin(0 {peak / 2} {frequency} 0 0 {phase})")
        if not tones:
            lines.append(f"vt{tag}{side}0 {node} {node}cm dc 0")
        lines.append(f"vc{tag}{side} {node}cm 0 dc 0.5")
        lines.append(f"rs{tag}{side} {node} i{tag}{side} 50")
    lines.append(f"iref{tag} 0 iref{tag} dc 10u")
    channels = []
    start = pins_high(code)
    end = pins_high(switch[1]) if switch else start
    for index in range(5):
        node = f"ch{tag}{index}"
        channels.append(node)
        if start[index] == end[index]:
            level = "{vdd}" if start[index] else "0"
            lines.append(f"vch{tag}{index} {node}d 0 dc {level}")
        else:
            low, high = ("0", "{vdd}") if end[index] else ("{vdd}", "0")
            lines.append(f"vch{tag}{index} {node}d 0 pwl(0 {low} {switch[0]} {low} {switch[0] + 1e-9} {high})")
        lines.append(f"rch{tag}{index} {node}d {node} 100")
    trims = " ".join("vdd" if high else "0" for high in trim_bits(trim_code))
    lines.append(f"xdut{tag} i{tag}p i{tag}n o{tag}p o{tag}n vdd 0 iref{tag} vcm {' '.join(channels)} {trims} vt{tag}{selftrim_rest(tag)} tatrim")
    lines.append(f"cl{tag}p o{tag}p 0 1p")
    lines.append(f"cl{tag}n o{tag}n 0 1p")
    return "\n".join(lines) + "\n" + (nodesets(f"xdut{tag}", f"o{tag}p", f"o{tag}n") if nodeset else "")


def transient(corner, name, macros, stop, step, start, vectors, supply=None, temp=None, extra="", uic=False,
              parents=PARENTS):
    """Run a transient and return {vector: samples} on a uniform grid of step from start to stop."""
    supplies = supply or SUPPLIES
    saves = " ".join(vectors)
    control = [FAST_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", f"save {saves}",
               f"tran {step} {stop} 0 {step}" + (" uic" if uic else ""), f"linearize {saves}",
               f"wrdata {name}.txt {saves}", ".endc"]
    text = deck(corner, f"{name} at {corner.name}", "\n".join([supplies, *macros, extra, *control]), temp, parents)
    spice.run(text, corner.folder, name, timeout_s=3600)
    table = spice.read_table(corner.folder / f"{name}.txt", len(vectors) + 1)
    time = table[:, 0]
    keep = time >= start - step / 2
    samples = {vector: table[keep, index + 1] for index, vector in enumerate(vectors)}
    samples["time"] = time[keep]
    return samples
