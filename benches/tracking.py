"""Filter resistor against the replica at 0, 27 and 85 C, and the replica midpoint, for the trim bench.

The tuning loop and one filter resistor (a triode_res with its gate on vtune,
its body on its own midpoint) run at 0, 27 and 85 C at the corner's process
and supply, trim code 6. An ammeter is spliced into a copy of the loop to read
the replica current.
"""

from tatrim import spice

from benches import common
from benches.stability import split_node, transistor_drain

TEMPERATURES = (0.0, 27.0, 85.0)


def measure(corner):
    loop = (common.ROOT / "circuits" / "tuning_loop.sp").read_text()
    loop = split_node(loop, "replica_top", transistor_drain, "meter")
    _, trims = common.static_pins(10, common.NOMINAL_TRIM)
    figures = {}
    for temperature in TEMPERATURES:
        name = f"tracking_{temperature:.0f}c"
        body = f"""{loop}
.param inj_v_meter=0 inj_i_meter=0
{common.SUPPLIES}
iref 0 iref dc 10u
xbias iref ib1 ib2 ib3 ibloop vdd 0 bias
* the amplifiers' bias pins held where the amplifiers would hold them
vib1 ib1 0 dc 1
vib2 ib2 0 dc 1
vib3 ib3 0 dc 1
xloop vt {trims} vcm ibloop vdd 0 tuning_loop
* one filter resistor at the filter's 0.5 V common mode
vpa pa 0 dc 0.5 ac 1
vpb pb 0 dc 0.5
xunit pa pb pm vt vt vt vt vt vt triode_res
{common.FAST_SOLVER}
.control
set num_threads=1
save all
op
let drop = v(xloop.replica_top) - v(xloop.return)
let meter = v.xloop.vprobe_meter#branch
let replica = -drop / meter
let mid = v(xloop.replica_mid) - v(vcm)
print v(vt) drop meter replica mid
ac lin 1 1k 1k
let unit = 1 / mag(i(vpa))
print unit
.endc
"""
        text = common.deck(corner, f"{name} at {corner.name}", body, temp=temperature, parents=[])
        values, _ = spice.run(text, corner.folder, name, timeout_s=900, expect=["replica", "unit", "mid"])
        label = f"{temperature:.0f}c"
        figures[f"vtune_{label}_v"] = values["v(vt)"]
        figures[f"replica_{label}_ohm"] = values["replica"]
        figures[f"unit_{label}_ohm"] = values["unit"]
        figures[f"mid_minus_vcm_{label}_mv"] = 1e3 * values["mid"]
        figures[f"unit_vs_replica_{label}_pct"] = 100 * (values["unit"] / values["replica"] - 1)
    return figures
