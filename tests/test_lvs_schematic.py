import subprocess
import sys
from pathlib import Path

from tools.lvs_schematic import SELFTRIM_INSTANCES, SELFTRIM_PINS, is_estimate, joined, without_estimates

ROOT = Path(__file__).resolve().parent.parent
ORIGINAL = ROOT / "circuits" / "tatrim.sp"


def test_copy_is_the_filter_without_estimates(tmp_path):
    copy = tmp_path / "tatrim.sp"
    subprocess.run([sys.executable, "-m", "tools.lvs_schematic", str(ORIGINAL), str(copy)], cwd=ROOT, check=True)
    kept = copy.read_text().splitlines()
    assert not any(is_estimate(line) for line in kept)
    assert not any(line.startswith("+") for line in kept)
    header = next(line for line in kept if line.startswith(".subckt"))
    assert header.split()[2:] == ["inp", "inn", "outp", "outn", "vdd", "vss", "iref", "vcm", "ch0", "ch1", "ch2", "ch3",
                                  "ch4", "trim0", "trim1", "trim2", "trim3", "vtune"]


def test_only_capacitors_are_dropped():
    dropped = [line for line in joined(ORIGINAL.read_text()) if is_estimate(line)]
    assert dropped
    for line in dropped:
        name, first, second, value = line.split()[:4]
        assert value.endswith("f"), line


def test_the_filter_instances_are_kept_and_the_self_trim_left_out():
    original = [line.split()[0] for line in joined(ORIGINAL.read_text()) if line[:1].lower() == "x"]
    assert sorted(original) == sorted(["xs1", "xs2", "xs3", "xloop", "xbias", *SELFTRIM_INSTANCES])
    copy = without_estimates(ORIGINAL.read_text()).splitlines()
    kept = [line for line in copy if line[:1].lower() == "x"]
    assert sorted(line.split()[0] for line in kept) == ["xbias", "xloop", "xs1", "xs2", "xs3"]
    loop = next(line for line in kept if line.startswith("xloop"))
    assert loop.split()[2:6] == ["trim0", "trim1", "trim2", "trim3"]
    assert not any(pin in line.split() for line in copy if not line.startswith("*") for pin in SELFTRIM_PINS)


def test_bench_netlist_takes_the_pockets_only():
    from tools.bench_netlist import with_pockets

    schematic = ORIGINAL.read_text()
    extraction = ".subckt tatrim inp inn\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends tatrim\n"
    merged = with_pockets(extraction, schematic)
    added = [line for line in merged.splitlines() if line.lower().startswith("cj")]
    assert len(added) == 19
    assert merged.splitlines()[-1] == ".ends tatrim"
    assert not any(line.lower().startswith("cw") for line in merged.splitlines())
