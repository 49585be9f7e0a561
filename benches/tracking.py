"""Filter resistor against the replica at 0, 27 and 85 C, and the replica midpoint, for the trim bench.

One tuning loop per trim code (the code that the trim chose, 0 and 15) runs
with one filter resistor on its vtune, at the corner's process and supply.
Ammeters spliced into a copy of the loop read the replica current and the
temperature share that the tap takes.
"""

from tatrim import spice

from benches import common
from benches.stability import channel_on, loop_text, split_node

TEMPERATURES = (0.0, 27.0, 85.0)
EDGE_CODES = (0, 15)
SHARE_GATE = "share_mirror"          # xshtap, the share's copy into tap15
CHAIN_FOOT = "return"


def loop_instance(code):
    """A bias copy, a tuning loop at trim code and one filter resistor at the filter's 0.5 V common mode."""
    _, trims = common.static_pins(10, code)
    tag = f"t{code}"
    return f"""
* TRIM CODE {code}
iref{tag} 0 iref{tag} dc 10u
xbias{tag} iref{tag} ib1{tag} ib2{tag} ib3{tag} ibloop{tag} vdd 0 bias
* the amplifiers' bias pins held where the amplifiers would hold them
vib1{tag} ib1{tag} 0 dc 1
vib2{tag} ib2{tag} 0 dc 1
vib3{tag} ib3{tag} 0 dc 1
xloop{tag} vt{tag} {trims} vcm ibloop{tag} mid{tag} vdd 0 tuning_loop_meter
* the replica's pocket junction, as in the macro
cjmid{tag} mid{tag} vdd 43f
vpa{tag} pa{tag} 0 dc 0.5 ac 1
vpb{tag} pb{tag} 0 dc 0.5
xunit{tag} pa{tag} pb{tag} pm{tag} vt{tag} vt{tag} vt{tag} vt{tag} vt{tag} vt{tag} triode_res
"""


def spliced(text, node, chosen, tag):
    """A 0 V source v{tag} between node and the chosen devices on it, so their current can be read."""
    moved = 0
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and node in words[1:4] and chosen(words):
            lines[index] = " ".join(word if word != node else f"{node}_{tag}" for word in words)
            moved += 1
    if not moved:
        raise ValueError(f"no device on {node} to splice {tag} into")
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, f"v{tag} {node} {node}_{tag} dc 0")
    return "\n".join(lines)


def settle(corner, codes, temperature, name):
    """The settled loop at each trim code: vtune, replica drop and resistance, one filter resistor, midpoint, share."""
    loop = loop_text(corner.netlist.read_text(), "tuning_loop_meter")
    loop = split_node(loop, "replica_top", channel_on({"mirror_gate"}), "meter")
    loop = spliced(loop, "tap15", lambda words: "fet" in words[5] and words[2] == SHARE_GATE, "share")
    loop = spliced(loop, CHAIN_FOOT, lambda words: "res_high_po" in words[4], "chain")
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "save all", "op"]
    for code in codes:
        tag = f"t{code}"
        control += [f"let drop{tag} = v(xloop{tag}.replica_top) - v(xloop{tag}.return)",
                    f"let replica{tag} = -drop{tag} / v.xloop{tag}.vprobe_meter#branch",
                    f"let mid{tag} = v(mid{tag}) - v(vcm)",
                    f"let share{tag} = -v.xloop{tag}.vshare#branch",
                    f"let chain{tag} = -v.xloop{tag}.vchain#branch",
                    f"print v(vt{tag}) drop{tag} replica{tag} mid{tag} share{tag} chain{tag}"]
    control.append("ac lin 1 1k 1k")
    for code in codes:
        control += [f"let unit{code} = 1 / mag(i(vpat{code}))", f"print unit{code}"]
    control.append(".endc")
    body = "\n".join([loop, ".param inj_v_meter=0 inj_i_meter=0", common.SUPPLIES,
                      *(loop_instance(code) for code in codes), *control])
    text = common.deck(corner, f"{name} at {corner.name}", body, temp=temperature, parents=[])
    expect = [f"{kind}t{code}" for code in codes for kind in ("replica", "mid", "drop", "share", "chain")] + [f"unit{code}" for code in codes]
    values, _ = spice.run(text, corner.folder, name, timeout_s=900, expect=expect)
    return {code: {"vtune": values[f"v(vtt{code})"], "drop": values[f"dropt{code}"], "replica": values[f"replicat{code}"],
                   "unit": values[f"unit{code}"], "mid": values[f"midt{code}"],
                   "share": values[f"sharet{code}"], "chain": values[f"chaint{code}"]}
            for code in codes}


def measure(corner, chosen):
    """Unit against replica and midpoint against vcm at the chosen trim code and at codes 0 and 15.

    The share's current is read at each temperature and at the corner's own,
    at the chosen code, since it does not depend on the code.
    """
    codes = sorted({chosen, *EDGE_CODES})
    figures = {}
    worst_tracking, worst_mid = 0.0, 0.0
    for temperature in sorted({*TEMPERATURES, corner.temp}):
        settled = settle(corner, codes, temperature, f"tracking_{temperature:g}c")
        label = f"{temperature:g}c"
        figures[f"share_{label}_ua"] = 1e6 * settled[chosen]["share"]
        if temperature == corner.temp:
            figures["share_ua"] = 1e6 * settled[chosen]["share"]
            figures["share_of_tap"] = settled[chosen]["share"] / settled[chosen]["chain"]
        for code in codes:
            state = settled[code]
            tracking = 100 * (state["unit"] / state["replica"] - 1)
            mid = 1e3 * state["mid"]
            figures[f"vtune_code{code}_{label}_v"] = state["vtune"]
            figures[f"drop_code{code}_{label}_mv"] = 1e3 * state["drop"]
            figures[f"unit_vs_replica_code{code}_{label}_pct"] = tracking
            figures[f"mid_minus_vcm_code{code}_{label}_mv"] = mid
            worst_tracking = max(worst_tracking, abs(tracking))
            worst_mid = max(worst_mid, abs(mid))
    figures["unit_vs_replica_worst_pct"] = worst_tracking
    figures["mid_minus_vcm_worst_mv"] = worst_mid
    return figures
