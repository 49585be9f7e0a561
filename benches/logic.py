"""The self-trim controller's Icarus testbench: prints logic_failures and logic_unknowns."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "selftrim.sv", ROOT / "rtl" / "selftrim_tb.sv"]
FIGURES = ("logic_failures", "logic_unknowns")
# selftrim_cosim's vectors follow these pins, the inputs first
PINS = ("clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp busy tone lo int_rst cmp_clk trial0 trial1 trial2 trial3"
        " code0 code1 code2 code3 done err vdd vss").split()
RUN_LIMIT_S = 600
SHOWN = 40


class LogicError(RuntimeError):
    pass


def counts(text):
    """The two counts that the testbench prints last, each exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise LogicError(f"the testbench printed {len(found)} values of {name}")
        figures[name] = int(found[0])
    return figures


def subckt_pins(text, name):
    """Pins of one subcircuit in a SPICE netlist, continuation lines joined, parameters left out."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if len(found) != 1:
        raise LogicError(f"the netlist defines {name} {len(found)} times")
    return [word for word in found[0].split("params:")[0].split() if "=" not in word]


def check_view(netlist):
    """The d_cosim view must list the pins in the order that the RTL's vectors assume."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise LogicError(f"cannot read the netlist: {error}") from None
    pins = subckt_pins(text, "selftrim")
    if [pin.lower() for pin in pins] != list(PINS):
        raise LogicError(f"circuits/selftrim.sp lists {' '.join(pins)}, not the order of selftrim_cosim's vectors")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the path")
    return path


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "selftrim_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "rtl"), "-s", "selftrim_tb",
                               "-o", str(image), *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        simulated = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True,
                                   text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"the testbench ran longer than {RUN_LIMIT_S} s") from None
    output = simulated.stdout + simulated.stderr
    (folder / "selftrim_tb.log").write_text(output)
    if simulated.returncode != 0:
        raise LogicError(f"vvp exited with {simulated.returncode}:\n{output[-2000:]}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        check_view(ROOT / "circuits" / "selftrim.sp")
        output = run(folder)
        figures = counts(output)
    except LogicError as error:
        sys.exit(f"logic: {error}")
    findings = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in findings[:SHOWN]:
        print(line)
    if len(findings) > SHOWN:
        print(f"... and {len(findings) - SHOWN} more in {folder / 'selftrim_tb.log'}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
