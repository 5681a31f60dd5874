#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PINS_FILE = "poweron_pins.txt"
STIMULUS_FILE = "poweron_stimulus.svh"
MODEL_SOURCES = ["rtl/linebank_analog.sv", "rtl/linebank.sv", "rtl/linebank_seq.sv", "benches/poweron_model.sv"]
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
INPUTS = ["clk", "ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)] + ["mode", "sleep", "rst_n"]
OUTPUTS = ["ready", "q3", "q2", "q1", "q0"]
LOW, HIGH = 0.3, 0.7
TIME_MATCH = 2e-12


class BenchError(Exception):
    pass


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two points")
    header = lines[0]
    if header[0] != "time":
        raise BenchError(f"{path}: first column is {header[0]}, not time")
    needed = ["v(ref_half)"] + [f"v({pin})" for pin in INPUTS + OUTPUTS]
    missing = [name for name in needed if name not in header]
    if missing:
        raise BenchError(f"{path}: no column for {' '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not rise")
    return columns


def crossings(times, values, level):
    """(time, new level) at each crossing of level, the time interpolated between points."""
    out = []
    state = values[0] > level
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        now = v1 > level
        if now != state:
            out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), int(now)))
            state = now
    return out


def value_at(times, values, t):
    low, high = 0, len(times) - 1
    if not times[0] <= t <= times[-1]:
        raise BenchError(f"{t:.4e} s is outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def level(voltage, supply):
    if voltage < LOW * supply:
        return "0"
    if voltage > HIGH * supply:
        return "1"
    return "m"


def ps(t):
    return round(t * 1e12)


def stimulus(columns):
    """The pins as SystemVerilog: each at its level at time zero where it is declared, then each
    change at its crossing of half supply, to the picosecond, and a call of finish() at the end."""
    times, half = columns["time"], columns["v(ref_half)"][0]
    start = {pin: int(columns[f"v({pin})"][0] > half) for pin in INPUTS}
    address = "".join(str(start[f"a{i}"]) for i in reversed(range(6)))
    data = "".join(str(start[f"d{i}"]) for i in reversed(range(4)))
    out = [f"logic {pin} = 1'b{start[pin]};" for pin in ("clk", "ce", "we", "mode", "sleep", "rst_n")]
    out += [f"logic [5:0] a = 6'b{address};", f"logic [3:0] d = 4'b{data};", "", "initial begin"]
    changes = []
    for pin in INPUTS:
        target = f"{pin[0]}[{pin[1:]}]" if pin[0] in "ad" and pin[1:].isdigit() else pin
        changes += [(ps(t), target, value) for t, value in crossings(times, columns[f"v({pin})"], half)]
    changes.sort()
    now = 0
    for at, target, value in changes:
        out.append(f"    #{(at - now) / 1000:.3f} {target} = 1'b{value};")
        now = at
    out += [f"    #{(ps(times[-1]) - now) / 1000:.3f} finish();", "end"]
    return "\n".join(out) + "\n"


def transistor_samples(columns):
    """(time, ready, q3..q0 as levels) at each fall of clk."""
    times, half = columns["time"], columns["v(ref_half)"][0]
    out = []
    for t, value in crossings(times, columns["v(clk)"], half):
        if value:
            continue
        levels = "".join(level(value_at(times, columns[f"v({name})"], t), 2 * half) for name in OUTPUTS)
        out.append((t, levels))
    return out


def reset_window(columns):
    """Times of rst_n's one fall and the rise after it."""
    edges = crossings(columns["time"], columns["v(rst_n)"], columns["v(ref_half)"][0])
    if [value for _, value in edges] != [0, 1]:
        raise BenchError(f"rst_n must fall once and rise once, it crossed half supply {len(edges)} times")
    return edges[0][0], edges[1][0]


def model_samples(log):
    samples, reports = [], None
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["sample"]:
            if len(fields) != 4 or len(fields[2]) != 1 or len(fields[3]) != 4:
                raise BenchError(f"model printed a garbled sample: {line}")
            samples.append((float(fields[1]) * 1e-9, (fields[2] + fields[3]).lower()))
        elif fields[:1] == ["reports"]:
            reports = int(fields[1])
    if reports is None:
        raise BenchError("the model's run did not finish")
    return samples, reports


def compare(transistor, model, reset_fall, reset_rise):
    """Errors and checks over every fall of clk. Before rst_n falls the model may be unknown, but a
    level that it knows must be the transistors'; from the fall on it must know every level and
    match. Returns (errors, checks), each counting ready and the four q bits at every sample."""
    if len(transistor) != len(model):
        raise BenchError(f"{len(transistor)} falls of clk on transistors, {len(model)} in the model")
    before = sum(1 for t, _ in transistor if t < reset_fall)
    after = sum(1 for t, _ in transistor if t > reset_rise)
    if not before or not after:
        raise BenchError(f"{before} falls of clk before the reset and {after} after it, at least one each needed")
    errors = checks = 0
    for (t, levels), (tm, known) in zip(transistor, model):
        if abs(t - tm) > TIME_MATCH:
            raise BenchError(f"model sampled at {tm:.4e} s where clk fell at {t:.4e} s")
        for own, theirs in zip(levels, known):
            checks += 1
            if t < reset_fall:
                errors += theirs in "01" and theirs != own
            else:
                errors += theirs != own
    return errors, checks


def run_model(folder, corner):
    if corner not in CORNERS:
        raise BenchError(f"no model parameter file for corner {corner}")
    image = folder / "poweron_model.vvp"
    build = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(folder), f"-DLINEBANK_CORNER={corner}",
             "-o", str(image)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode:
        raise BenchError("the model did not compile: " + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "poweron_model.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"the model's run exited with {result.returncode}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("poweron_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        columns = read_waveform(folder / PINS_FILE)
        reset_fall, reset_rise = reset_window(columns)
        (folder / STIMULUS_FILE).write_text(stimulus(columns))
        model, reports = model_samples(run_model(folder, os.environ.get("SIGNOFF_CORNER", "tt")))
        errors, checks = compare(transistor_samples(columns), model, reset_fall, reset_rise)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"poweron_post: {error}", file=sys.stderr)
        return 1
    print(f"model_errors = {errors}")
    print(f"model_checks = {checks}")
    print(f"model_reports = {reports}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
