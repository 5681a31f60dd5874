"""The committed generated netlists and includes are what their scripts write now."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402


def test_array_netlists_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_array.py"), str(tmp_path)], check=True)
    for name in ("column.spice", "array.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_bench_includes_are_current(tmp_path):
    gen_benches.main(str(tmp_path), str(ROOT / "cells" / "linebank.spice"))
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_cosim_top_differs_from_the_transistor_top_only_in_the_sequencer():
    top = (ROOT / "cells" / "linebank.spice").read_text().splitlines()
    cosim = (ROOT / "benches" / "linebank_cosim.inc").read_text().splitlines()
    start = cosim.index(top[0])
    copied = cosim[start:start + len(top)]
    changed = [(a, b) for a, b in zip(top, copied) if a != b]
    assert len(changed) == 1
    assert changed[0][0].endswith(" linebank_seq") and changed[0][1].endswith(" seq_cosim")


def test_cosim_refuses_a_top_without_one_sequencer(tmp_path):
    top = tmp_path / "linebank.spice"
    top.write_text(".subckt linebank a b\n.ends\n")
    with pytest.raises(SystemExit):
        gen_benches.cosim(top)
