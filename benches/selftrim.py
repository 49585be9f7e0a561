"""Self-trim of the whole macro at code 10 through the controller's RTL, then the cutoff at the code it reached."""

import os
import re
import shutil
import subprocess

import numpy as np

from tatrim import measure, spice

from benches import common

CHANNEL = 10
CLOCK = 40e6
CLOCK_SOURCE = 50.0             # ohm, the reference oscillator's output
RESET_RELEASE = 0.1e-6
START = 0.5e-6                  # cal_en rising
SEARCH_MAX = 28e-6              # five decisions of at most 12 + 36 + 4 tone periods at 10 MHz, with margin
OFFSET_DELAY, OFFSET_WINDOW = 0.3e-6, 0.5e-6
TONE_RECORD, TONE_GUARD, TONE_STEP = 2e-6, 0.2e-6, 0.25e-9
STOP_ENV = "SELFTRIM_STOP_US"   # a shorter run, for timing a stub
RTL = ("rtl/selftrim.sv",)
OUTPUTS = ["cal_done", "cal_err", "cal_code0", "cal_code1", "cal_code2", "cal_code3"]


class SelftrimError(RuntimeError):
    pass


def compile_controller(corner):
    """The controller's image for d_cosim, compiled in the run folder."""
    tool = shutil.which("iverilog")
    if tool is None:
        raise SelftrimError("iverilog is not on the path")
    image = corner.folder / "selftrim.vvp"
    result = subprocess.run([tool, "-g2012", "-I", str(common.ROOT / "rtl"), "-s", "selftrim_cosim", "-o", str(image),
                             *(str(common.ROOT / path) for path in RTL)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise SelftrimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def controller_view(corner):
    """circuits/selftrim.sp with its bridges at the corner's supply."""
    text = (common.ROOT / "circuits/selftrim.sp").read_text()
    text, count = re.subn(r"params:\s*vsupply=\S+", f"params: vsupply={corner.vdd:g}", text)
    if count != 1:
        raise SelftrimError("circuits/selftrim.sp has no vsupply parameter")
    path = corner.folder / "selftrim_view.sp"
    path.write_text(text)
    return path


def last_point(path):
    """{vector: value} at the last point of an ASCII raw file."""
    lines = path.read_text(errors="replace").splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("Variables:"))
    values_at = next(number for number, line in enumerate(lines) if line.startswith("Values:"))
    # node voltages only
    names = [line.split()[1] if line.split()[2] == "voltage" else None for line in lines[start + 1:values_at]]
    numbers = [float(line.split()[-1]) for line in lines[values_at + 1:] if line.strip()]
    if len(numbers) < len(names):
        raise SelftrimError(f"{path} holds no whole point")
    return {name: value for name, value in zip(names, numbers[-len(names):]) if name}


def settled_state(corner, production):
    """Every node of the macro at rest at code 10, from a transient of the idle view, for the nodeset."""
    channels, trims = common.static_pins(CHANNEL, production)
    body = f"""{common.SUPPLIES}
{common.macro_at_rest(channels, trims)}
{common.nodesets('xdut', 'op', 'on')}
{common.FAST_SOLVER}
.control
set num_threads=1
set filetype=ascii
tran 10n 2u 1.97u
write settled.raw
.endc
"""
    text = common.deck(corner, f"settled macro at {corner.name}", body)
    spice.run(text, corner.folder, "settled", timeout_s=1800)
    values = {}
    for name, value in last_point(corner.folder / "settled.raw").items():
        found = re.fullmatch(r"v\((.+)\)", name)
        values[found.group(1) if found else name] = value
    if len(values) < 100:
        raise SelftrimError(f"the settled run gave {len(values)} node voltages")
    return values


def calibration(corner, production, state, stop):
    """One transient: rst_n released, cal_en rising at START, the search at code 10."""
    image = compile_controller(corner)
    view = controller_view(corner)
    channels, trims = common.static_pins(CHANNEL, production)
    # the macro's own nets and the bench nets that this deck shares, no device-internal node
    shared = ("op", "on", "ip", "in", "sp", "sn", "vt", "iref", "vcm")
    nodes = " ".join(f"v({name})={value:.6g}" for name, value in state.items()
                     if "#" not in name and not name.startswith("xdut.xctl") and (name.startswith("xdut.") or name in shared))
    body = f"""{common.SUPPLIES}
.include "{view}"
.model selftrim_rtl d_cosim simulation="ivlng" sim_args=["{image}"]
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u

* CLOCK, RESET AND START
* A sine from the reference oscillator: a pulse source's corners are breakpoints
* that cut every step about them, and the bridge squares the clock anyway.
vclk clock_source 0 sin({corner.vdd / 2:g} {corner.vdd / 2:g} {CLOCK:g})
rclk clock_source clk {CLOCK_SOURCE:g}
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {corner.vdd:g})
* trim_src rises with cal_en, so the tree holds the register after the search
ven cal_en 0 pwl(0 0 {START:g} 0 {START + 1e-9:g} {corner.vdd:g})

xdut ip in op on vdd 0 iref vcm {channels} {trims} vt clk cal_en rst_n cal_en
+ cal_done cal_err cal_code0 cal_code1 cal_code2 cal_code3 tatrim
clp op 0 1p
cln on 0 1p

* STOP AFTER THE OFFSET WINDOW
* A ramp starts at cal_done and halts the run once the window after it has passed.
bwindow 0 after i = v(cal_done) > {corner.vdd / 2:g} ? 1u : 0
cwindow after 0 1p
rwindow after 0 1g
.nodeset {nodes}
{common.FAST_SOLVER}
.control
set num_threads=1
save v(op) v(on) v(ip) v(in) i(vdd) v(after) {' '.join(f'v({name})' for name in OUTPUTS)}
stop when v(after) > {1e6 * (OFFSET_DELAY + OFFSET_WINDOW + 0.1e-6):g}
tran 5n {stop:g}
set wr_singlescale
let out = v(op) - v(on)
let incm = (v(ip) + v(in)) / 2
wrdata calibration.txt out i(vdd) incm {' '.join(f'v({name})' for name in OUTPUTS)}
.endc
"""
    parents = [name for name in common.PARENTS if name != "selftrim_idle"]
    text = common.deck(corner, f"calibration at {corner.name}", body, parents=parents)
    spice.run(text, corner.folder, "calibration", timeout_s=3600)
    table = spice.read_table(corner.folder / "calibration.txt", 4 + len(OUTPUTS))
    return {"time": table[:, 0], "out": table[:, 1], "idd": -table[:, 2], "incm": table[:, 3],
            **{name: table[:, 4 + index] for index, name in enumerate(OUTPUTS)}}


def read_search(wave, vdd):
    """Time of cal_done, the code and cal_err then, the offset and the current while searching."""
    time = wave["time"]
    high = wave["cal_done"] > vdd / 2
    if not high.any():
        raise SelftrimError("cal_done never rose")
    done = time[np.argmax(high)]
    settled = time >= done + 2e-9
    code = sum((1 << bit) for bit in range(4) if wave[f"cal_code{bit}"][settled][0] > vdd / 2)
    error = int(wave["cal_err"][settled][0] > vdd / 2)
    window = (time >= done + OFFSET_DELAY) & (time <= done + OFFSET_DELAY + OFFSET_WINDOW)
    if time[-1] < done + OFFSET_DELAY + OFFSET_WINDOW:
        raise SelftrimError("the run stopped before the offset window after cal_done")
    searching = (time >= START + 0.2e-6) & (time <= done)
    # the last integration, at a code within one step of the one reached
    grid = done - TONE_RECORD - TONE_GUARD + np.arange(round(TONE_RECORD / TONE_STEP)) * TONE_STEP
    tone = np.interp(grid, time, wave["out"])
    rest = (time >= RESET_RELEASE) & (time <= START)
    running = (time >= grid[0]) & (time <= grid[-1])
    return {"tone_out_mv": 1e3 * measure.tone_amplitude(tone, TONE_STEP, CLOCK / 4),
            "cm_shift_mv": 1e3 * abs(average(time, wave["incm"], running) - average(time, wave["incm"], rest)),
            "selftrim_us": 1e6 * (done - START), "selftrim_code": code, "selftrim_err": error,
            "offset_after_done_mv": 1e3 * average(time, wave["out"], window),
            "idd_searching_ma": 1e3 * average(time, wave["idd"], searching)}


def average(time, values, window):
    """Time average over the points in window."""
    if window.sum() < 2:
        raise SelftrimError("too few points to average")
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def main():
    corner = common.Corner()
    production, _ = common.trim_step(corner)
    figures = {"production_code": production.code}
    state = settled_state(corner, production.code)
    stub = os.environ.get(STOP_ENV)
    stop = float(stub) * 1e-6 if stub else START + SEARCH_MAX + OFFSET_DELAY + OFFSET_WINDOW + 0.1e-6
    wave = calibration(corner, production.code, state, stop)
    if stub:
        figures["stub_us"] = 1e6 * wave["time"][-1]
        common.report(figures)
        return
    figures |= read_search(wave, corner.vdd)

    # CUTOFF AT THE CODE REACHED
    codes = range(5, 11)
    responses = common.ac_sweep(corner, "selftrimmed", [(f"c{code}", code, figures["selftrim_code"]) for code in codes])
    for code in codes:
        figures[f"selftrim_error_code{code}_pct"] = 100 * (measure.f3db(*responses[f"c{code}"]) / (code * 1e6) - 1)
    figures["selftrim_f3db_pct"] = max(abs(figures[f"selftrim_error_code{code}_pct"]) for code in codes)
    common.report(figures)


if __name__ == "__main__":
    main()
