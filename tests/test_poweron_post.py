import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "poweron_post.py"

spec = importlib.util.spec_from_file_location("poweron_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

SUPPLY = 1.2
PERIOD = 20e-9
EDGE = 0.1e-9


def square(times, edges, start=0):
    """A 0 to SUPPLY waveform that steps with a 100 ps ramp at each time in edges."""
    values = []
    for t in times:
        level = start
        for at in edges:
            if t >= at + EDGE:
                level = 1 - level
            elif t > at:
                level = (1 - level) * (t - at) / EDGE + level * (at + EDGE - t) / EDGE
                break
        values.append(level * SUPPLY)
    return values


def waveform(length=200e-9, reset=(105e-9, 140e-9), ready_rise=141e-9, q_after_reset=(0, 0, 0, 0), step=0.05e-9):
    """Pins of a run with the clock at 50 MHz from 20 ns, rst_n low over reset, ready low until
    ready_rise and q at 0 until the reset's rise, then at q_after_reset."""
    times = [index * step for index in range(int(round(length / step)) + 1)]
    clock = []
    for cycle in range(1, int(length / PERIOD)):
        clock += [cycle * PERIOD, cycle * PERIOD + PERIOD / 2]
    columns = {"time": times, "v(ref_half)": [SUPPLY / 2] * len(times), "v(clk)": square(times, clock),
               "v(rst_n)": square(times, list(reset), start=1), "v(ready)": square(times, [ready_rise])}
    for pin in post.INPUTS:
        columns.setdefault(f"v({pin})", [0.0] * len(times))
    for bit in range(4):
        edges = [reset[1] + 1e-9] if q_after_reset[bit] else []
        columns[f"v(q{bit})"] = square(times, edges)
    return columns


def write(folder, columns, names=None):
    names = names or list(columns)
    with open(folder / post.PINS_FILE, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(columns["time"])):
            handle.write(" ".join(f"{columns[name][index]:.7e}" for name in names) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# crossings and levels

def test_crossing_falls_halfway_along_a_ramp():
    assert post.crossings([0, 1, 2], [0.0, 1.0, 1.0], 0.5) == [(0.5, 1)]
    assert post.crossings([0, 1, 2], [1.0, 1.0, 0.0], 0.25) == [(1.75, 0)]


def test_crossings_keep_their_order_and_direction():
    times = [0, 1, 2, 3, 4]
    assert post.crossings(times, [0.0, 1.0, 1.0, 0.0, 1.0], 0.5) == [(0.5, 1), (2.5, 0), (3.5, 1)]


def test_levels_between_the_thresholds_are_neither():
    assert [post.level(v, 1.0) for v in (0.1, 0.5, 0.9)] == ["0", "m", "1"]


# comparison

TRANSISTOR = [(10e-9, "00000"), (30e-9, "00000"), (150e-9, "10000")]


def test_before_the_reset_only_a_known_level_counts():
    model = [(10e-9, "1xxxx"), (30e-9, "x0xx1"), (150e-9, "10000")]
    assert post.compare(TRANSISTOR, model, 100e-9, 140e-9) == (2, 15)


def test_after_the_reset_an_unknown_level_counts():
    model = [(10e-9, "xxxxx"), (30e-9, "xxxxx"), (150e-9, "1x00z")]
    assert post.compare(TRANSISTOR, model, 100e-9, 140e-9) == (2, 15)


def test_after_the_reset_a_wrong_level_counts_either_way():
    model = [(10e-9, "0xxxx"), (30e-9, "0xxxx"), (150e-9, "01001")]
    assert post.compare(TRANSISTOR, model, 100e-9, 140e-9) == (3, 15)


def test_a_level_between_the_thresholds_never_matches():
    transistor = TRANSISTOR[:2] + [(150e-9, "m0000")]
    model = [(10e-9, "0xxxx"), (30e-9, "0xxxx"), (150e-9, "10000")]
    assert post.compare(transistor, model, 100e-9, 140e-9) == (1, 15)


def test_samples_must_pair_in_number_and_time():
    with pytest.raises(post.BenchError):
        post.compare(TRANSISTOR, TRANSISTOR[:2], 100e-9, 140e-9)
    shifted = [(t + 5e-12, levels) for t, levels in TRANSISTOR]
    with pytest.raises(post.BenchError):
        post.compare(TRANSISTOR, shifted, 100e-9, 140e-9)


def test_samples_are_needed_on_both_sides_of_the_reset():
    with pytest.raises(post.BenchError):
        post.compare(TRANSISTOR, TRANSISTOR, 5e-9, 140e-9)
    with pytest.raises(post.BenchError):
        post.compare(TRANSISTOR, TRANSISTOR, 100e-9, 160e-9)


def test_rst_n_must_fall_once_and_rise_once():
    columns = waveform()
    assert post.reset_window(columns) == pytest.approx((105.05e-9, 140.05e-9))
    columns["v(rst_n)"] = [SUPPLY] * len(columns["time"])
    with pytest.raises(post.BenchError):
        post.reset_window(columns)


def test_transistor_samples_read_ready_and_q_at_each_fall_of_clk():
    samples = post.transistor_samples(waveform(q_after_reset=(1, 0, 0, 1)))
    assert [round(t * 1e9, 2) for t, _ in samples[:2]] == [30.05, 50.05]
    assert samples[0][1] == "00000"
    assert samples[-1][1] == "11001"


# the model's pins

def test_stimulus_starts_each_pin_at_its_level_and_changes_it_at_its_crossing():
    text = post.stimulus(waveform(length=60e-9))
    assert "logic rst_n = 1'b1;" in text and "logic clk = 1'b0;" in text
    assert "logic [5:0] a = 6'b000000;" in text
    changes = [line.split() for line in text.splitlines() if line.startswith("    #")]
    times = []
    now = 0.0
    for delay, target, _, value in changes[:-1]:
        now += float(delay[1:])
        times.append((round(now, 3), target, value))
    assert times[:2] == [(20.05, "clk", "1'b1;"), (30.05, "clk", "1'b0;")]
    assert changes[-1][1] == "finish();"


def test_stimulus_writes_address_and_data_bits_in_place():
    columns = waveform(length=60e-9)
    columns["v(a0)"] = [SUPPLY] * len(columns["time"])
    columns["v(d3)"] = square(columns["time"], [25e-9])
    text = post.stimulus(columns)
    assert "logic [5:0] a = 6'b000001;" in text
    assert "d[3] = 1'b1;" in text


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.BenchError):
        post.read_waveform(tmp_path / post.PINS_FILE)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, waveform(length=60e-9))
    lines = (tmp_path / post.PINS_FILE).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / post.PINS_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(post.BenchError):
        post.read_waveform(tmp_path / post.PINS_FILE)


def test_missing_column_fails(tmp_path):
    columns = waveform(length=60e-9)
    write(tmp_path, columns, [name for name in columns if name != "v(ready)"])
    with pytest.raises(post.BenchError):
        post.read_waveform(tmp_path / post.PINS_FILE)


def test_columns_are_found_by_name_in_any_order(tmp_path):
    columns = waveform(length=60e-9)
    names = ["time"] + sorted(name for name in columns if name != "time")
    write(tmp_path, columns, names)
    read = post.read_waveform(tmp_path / post.PINS_FILE)
    assert read["v(clk)"][:3] == pytest.approx(columns["v(clk)"][:3])


def test_run_without_a_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_run_without_pins_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "model_errors" not in result.stdout



# the timed model under synthetic pins, no access

def test_model_matches_transistors_that_hang_until_the_reset(tmp_path):
    write(tmp_path, waveform())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["model_errors"] == 0
    assert found["model_checks"] == 5 * 9
    assert found["model_reports"] == 1


def test_model_counts_a_q_bit_that_the_transistors_set(tmp_path):
    write(tmp_path, waveform(q_after_reset=(0, 1, 0, 0)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["model_errors"] == 3
