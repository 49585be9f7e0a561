import subprocess
import sys
from pathlib import Path

from tools.lvs_schematic import is_estimate

ROOT = Path(__file__).resolve().parent.parent
ORIGINAL = ROOT / "circuits" / "tatrim.sp"


def test_copy_is_the_schematic_without_estimates(tmp_path):
    copy = tmp_path / "tatrim.sp"
    subprocess.run([sys.executable, "-m", "tools.lvs_schematic", str(ORIGINAL), str(copy)], cwd=ROOT, check=True)
    original = ORIGINAL.read_text().splitlines()
    kept = [line for line in original if not is_estimate(line)]
    assert copy.read_text().splitlines() == kept
    assert len(kept) < len(original)


def test_only_capacitors_are_dropped():
    dropped = [line for line in ORIGINAL.read_text().splitlines() if is_estimate(line)]
    assert dropped
    for line in dropped:
        name, first, second, value = line.split()[:4]
        assert value.endswith("f"), line


def test_every_instance_is_kept():
    lines = ORIGINAL.read_text().splitlines()
    instances = [line for line in lines if line[:1].lower() == "x"]
    assert len(instances) == 5
    assert not any(is_estimate(line) for line in instances)


def test_bench_netlist_takes_the_pockets_only():
    from tools.bench_netlist import with_pockets

    schematic = ORIGINAL.read_text()
    extraction = ".subckt tatrim inp inn\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends tatrim\n"
    merged = with_pockets(extraction, schematic)
    added = [line for line in merged.splitlines() if line.lower().startswith("cj")]
    assert len(added) == 19
    assert merged.splitlines()[-1] == ".ends tatrim"
    assert not any(line.lower().startswith("cw") for line in merged.splitlines())
