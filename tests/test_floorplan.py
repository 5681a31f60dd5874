"""The floorplan's wire reaches the netlists and benches unchanged."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import floorplan  # noqa: E402

WIRE = re.compile(r"(?im)^cwire_(\w+?)\d*\s+\S+\s+\S+\s+([\d.]+)f\b")


def femto(path, name):
    found = re.search(rf"(?im)^cwire_{name}\s+\S+\s+\S+\s+([\d.]+)f\b", path.read_text())
    assert found, f"{path.name} has no cwire_{name}"
    return float(found[1])


def test_outputs_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "floorplan.py"), "--cells", str(tmp_path),
                    "--doc", str(tmp_path)], check=True)
    assert (tmp_path / "wires.spice").read_text() == (ROOT / "cells" / "wires.spice").read_text()
    assert (tmp_path / "floorplan_wires.rst").read_text() == (ROOT / "doc" / "floorplan_wires.rst").read_text()


def test_top_level_joins_every_route():
    ports = re.search(r"(?m)^\.subckt wires (.*)$", (ROOT / "cells" / "wires.spice").read_text())[1].split()
    top = (ROOT / "cells" / "linebank.spice").read_text().replace("\n+ ", " ")
    instance = re.search(r"(?m)^xwires (.*) wires$", top)
    assert instance and instance[1].split() == ports


@pytest.mark.parametrize("name", sorted(p.name for p in (ROOT / "benches" / "blocks").glob("*.sp")))
def test_block_bench_takes_the_floorplan_loads(name):
    loads = floorplan.block_loads()
    for line, value in WIRE.findall((ROOT / "benches" / "blocks" / name).read_text()):
        assert line in loads, f"{name}: cwire_{line} is not a line of the floorplan"
        assert float(value) == pytest.approx(loads[line], abs=0.006), f"{name}: cwire_{line}"


def test_decoder_lines_take_the_floorplan():
    decoder = ROOT / "cells" / "decoder.spice"
    for line in [f"low{k}" for k in range(4)] + [f"high{k}" for k in range(4)] + ["en_b"]:
        assert femto(decoder, line) == pytest.approx(floorplan.wire(f"decoder: {line}"), abs=0.006)


def test_dummy_lines_copy_the_lines_they_track():
    timer = ROOT / "cells" / "timer.spice"
    longest = max(floorplan.wire(f"decoder: {line}") for line in
                  [f"low{k}" for k in range(4)] + [f"high{k}" for k in range(4)])
    assert femto(timer, "req4") == pytest.approx(longest, abs=0.006)
    assert femto(timer, "dummy") == pytest.approx(floorplan.COLUMNS * floorplan.EXTRACTED["wwl_column"], abs=0.006)
    assert femto(ROOT / "cells" / "powergate.spice", "dummy") == pytest.approx(floorplan.EXTRACTED["wbl"], abs=0.006)
