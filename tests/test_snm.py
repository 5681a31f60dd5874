import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "snm_post.py"

spec = importlib.util.spec_from_file_location("snm_post", SCRIPT)
snm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm_post)


def ramp_inverter(supply, start, stop):
    """Output supply below start, 0 above stop, a straight line between."""
    def transfer(level):
        if level <= start:
            return supply
        if level >= stop:
            return 0.0
        return supply * (stop - level) / (stop - start)
    return transfer


def sweep(supply, step=1e-3):
    count = int(round(supply / step))
    return [supply * index / count for index in range(count + 1)]


def write_curves(folder, supply, inv1, inv2, qb_first=False):
    """Write both sweeps as wrdata does with wr_singlescale and wr_vecnames."""
    def write(name, rows):
        with open(folder / name, "w") as handle:
            if qb_first:
                handle.write(" v-sweep           v(qb)             v(q)\n")
                for level, q, qb in rows:
                    handle.write(f" {level:.10e}  {qb:.10e}  {q:.10e}\n")
            else:
                handle.write(" v-sweep           v(q)              v(qb)\n")
                for level, q, qb in rows:
                    handle.write(f" {level:.10e}  {q:.10e}  {qb:.10e}\n")
    write(snm_post.INV1_FILE, [(q, q, inv1(q)) for q in sweep(supply)])
    write(snm_post.INV2_FILE, [(qb, inv2(qb), qb) for qb in sweep(supply)])


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known answers

def test_symmetric_ramps(tmp_path):
    # a ramp from 0.4 to 0.6 of the supply fits a square of 0.4 of the supply in each lobe
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter)
    zero_lobe, one_lobe = snm_post.lobes(
        snm_post.read_curve(tmp_path / snm_post.INV1_FILE, "v(q)"),
        snm_post.read_curve(tmp_path / snm_post.INV2_FILE, "v(qb)"))
    assert zero_lobe == pytest.approx(0.288, abs=1e-3)
    assert one_lobe == pytest.approx(0.288, abs=1e-3)


def test_script_prints_millivolts(tmp_path):
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "hold_mv"
    assert float(value) == pytest.approx(288.0, abs=1.0)


def test_columns_found_by_name(tmp_path):
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter, qb_first=True)
    assert snm_post.hold_snm(tmp_path) == pytest.approx(0.288, abs=1e-3)


# unequal lobes, smaller one picked

def test_low_inv1_trip_shrinks_zero_lobe(tmp_path):
    # steep inverters: inv1 trips at 0.3 V, inv2 at 0.5 V, so the lobes are 0.3 V and 0.5 V
    write_curves(tmp_path, 1.0, ramp_inverter(1.0, 0.299, 0.301), ramp_inverter(1.0, 0.499, 0.501))
    zero_lobe, one_lobe = snm_post.lobes(
        snm_post.read_curve(tmp_path / snm_post.INV1_FILE, "v(q)"),
        snm_post.read_curve(tmp_path / snm_post.INV2_FILE, "v(qb)"))
    assert zero_lobe == pytest.approx(0.3, abs=3e-3)
    assert one_lobe == pytest.approx(0.5, abs=3e-3)
    assert snm_post.hold_snm(tmp_path) == pytest.approx(0.3, abs=3e-3)


def test_low_inv2_trip_shrinks_one_lobe(tmp_path):
    write_curves(tmp_path, 1.0, ramp_inverter(1.0, 0.499, 0.501), ramp_inverter(1.0, 0.299, 0.301))
    zero_lobe, one_lobe = snm_post.lobes(
        snm_post.read_curve(tmp_path / snm_post.INV1_FILE, "v(q)"),
        snm_post.read_curve(tmp_path / snm_post.INV2_FILE, "v(qb)"))
    assert zero_lobe == pytest.approx(0.5, abs=3e-3)
    assert one_lobe == pytest.approx(0.3, abs=3e-3)
    assert snm_post.hold_snm(tmp_path) == pytest.approx(0.3, abs=3e-3)


def test_high_inv1_trip_shrinks_one_lobe(tmp_path):
    # inv1 at 0.65 V, inv2 at 0.5 V: lobes min(0.65, 0.5) and min(0.35, 0.5)
    write_curves(tmp_path, 1.0, ramp_inverter(1.0, 0.649, 0.651), ramp_inverter(1.0, 0.499, 0.501))
    assert snm_post.hold_snm(tmp_path) == pytest.approx(0.35, abs=3e-3)


# bad input fails

def test_missing_file_fails(tmp_path):
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter)
    (tmp_path / snm_post.INV2_FILE).unlink()
    with pytest.raises(snm_post.CurveError):
        snm_post.hold_snm(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_empty_folder_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_mv" not in result.stdout


@pytest.mark.parametrize("name", [snm_post.INV1_FILE, snm_post.INV2_FILE])
def test_empty_file_fails(tmp_path, name):
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter)
    (tmp_path / name).write_text("")
    assert run_script(tmp_path).returncode != 0


def set_field(text, value):
    lines = text.splitlines()
    fields = lines[1].split()
    fields[1] = value
    lines[1] = " ".join(fields)
    return "\n".join(lines) + "\n"


GARBLES = {
    "letters": lambda text: set_field(text, "0.7x"),
    "not a number": lambda text: set_field(text, "nan"),
    "too few points": lambda text: "\n".join(text.splitlines()[:6]) + "\n",
    "header only": lambda text: text.splitlines()[0] + "\n",
    "wrong names": lambda text: text.replace("v(qb)", "v(x)"),
    "short row": lambda text: text + " 1.0 2.0\n",
    "falling sweep": lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[:0:-1]) + "\n",
}


@pytest.mark.parametrize("damage", GARBLES.values(), ids=GARBLES.keys())
@pytest.mark.parametrize("name", [snm_post.INV1_FILE, snm_post.INV2_FILE])
def test_garbled_file_fails(tmp_path, name, damage):
    supply = 0.72
    inverter = ramp_inverter(supply, 0.4 * supply, 0.6 * supply)
    write_curves(tmp_path, supply, inverter, inverter)
    path = tmp_path / name
    path.write_text(damage(path.read_text()))
    with pytest.raises(snm_post.CurveError):
        snm_post.hold_snm(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
