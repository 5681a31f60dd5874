"""The generated checks of the macro benches, run on a stand-in macro with known answers."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as benches  # noqa: E402
from stimulus import Cycle, Timeline  # noqa: E402

PORTS = "clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 mode sleep rst_n ready vdd vwl vddl vss"
PARAMS = ".param vdd=1.2 vdd_low=0.8 boost=0.1\n"
PER = 20e-9


def memory_model(cycles):
    """What a correct macro does with the cycles: accepted edges only, from the checkerboard."""
    memory = {(r, c): benches.checkerboard(r, c) for r in range(16) for c in range(16)}
    reads = []
    for cycle in cycles:
        if not cycle.ce:
            continue
        row, word = cycle.address >> 2, cycle.address & 3
        if cycle.we:
            for bit in range(4):
                memory[(row, 4 * bit + word)] = (cycle.data >> bit) & 1
        else:
            reads.append([memory[(row, 4 * bit + word)] for bit in range(4)])
    return memory, reads


def test_pattern_expectations_follow_a_memory_model():
    cycles = benches.pattern_cycles()
    memory, reads = memory_model(cycles)
    checks = [c.checks for c in cycles if c.checks]
    assert checks == reads
    assert len(reads) == 16
    for (row, column), value in memory.items():
        assert benches.pattern_final(row, column) == value


def test_pattern_covers_every_row_and_mux_position_with_inverse_data():
    cycles = [c for c in benches.pattern_cycles() if c.ce and c.we]
    assert sorted(c.address >> 2 for c in cycles) == list(range(16))
    assert sorted({c.address & 3 for c in cycles}) == [0, 1, 2, 3]
    for c in cycles:
        row, word = c.address >> 2, c.address & 3
        for bit in range(4):
            assert (c.data >> bit) & 1 != benches.checkerboard(row, 4 * bit + word)


def test_idle_edges_change_address_and_data():
    cycles = benches.pattern_cycles()
    for before, idle in zip(cycles[1:], cycles[2:]):
        if before.ce and not idle.ce:
            assert idle.address != before.address
            assert idle.data != before.data or not before.we


def pacer_level(cycles, per=20e-9, hold=2e-6, tr=100e-12):
    """The pacer's switch as a function of time, from the generated PWL at given parameters."""
    _, line = benches.sources(cycles)
    source = next(x for x in benches.pacer(cycles, line) if x.startswith("vpace "))
    body = source[source.index("pwl(") + 4:source.rindex(")")].split()
    times = [eval(x.strip("{}"), {"per": per, "hold": hold, "tr": tr}) for x in body[0::2]]
    levels = [float(x) for x in body[1::2]]
    assert all(b > a for a, b in zip(times, times[1:])), times

    def level(at):
        for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
            if t0 <= at <= t1:
                return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
        return levels[-1]
    return line, level


@pytest.mark.parametrize("cycles", [
    benches.pattern_cycles(),
    [Cycle(ce=0), Cycle(ce=1), Cycle(ce=1, held=True), Cycle(ce=0), Cycle(ce=1), Cycle(ce=0)],
])
def test_pacer_covers_every_access_and_leaves_idle_time_free(cycles):
    per, hold = 20e-9, 2e-6
    line, level = pacer_level(cycles, per, hold)
    assert level(0.5 * line.edges[0][0] * per) == 1
    for index, (cycle, (periods, holds)) in enumerate(zip(cycles, line.edges)):
        edge = periods * per + holds * hold
        if cycle.ce:
            assert level(edge + 0.05 * per) == 1
            assert level(edge + 0.95 * per) == 1
        elif index > 0:
            assert level(edge + 0.5 * per) == 0
        if cycle.held:
            assert level(edge + per + 0.5 * hold) == 0


def stand_in(cells, q_points, missing_column=None):
    """A macro of resistors and sources whose cells and q pins hold given values."""
    lines = []
    for column in range(16):
        if column == missing_column:
            continue
        lines.append(f".subckt standin_column{column} high")
        for row in range(16):
            lines.append(f"rq{row} q{row} {'high' if cells[(row, column)] else '0'} 1k")
            lines.append(f"rqb{row} qb{row} 0 1meg")
        lines.append(".ends")
    lines.append(".subckt standin_array high")
    for column in range(16):
        if column != missing_column:
            lines.append(f"xcolumn{column} high standin_column{column}")
    lines.append(".ends")
    # nodes that the benches preset: the core's supply and the output latches' storage
    lines.append(".subckt standin_latch")
    lines += ["rqint qint 0 1meg", "rqint_b qint_b 0 1meg", ".ends"]
    lines.append(".subckt standin_seq")
    lines += [f"xq{bit} standin_latch" for bit in range(4)] + [".ends"]
    lines.append(f".subckt linebank {PORTS}")
    lines.append("xarray vdd standin_array")
    lines.append("xseq standin_seq")
    lines.append("rvddc vddc vss 1meg")
    for bit in range(4):
        body = " ".join(f"{t} {v}" for t, v in q_points[bit])
        lines.append(f"vq{bit} q{bit} vss pwl({body})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def deck(name, macro, tmp_path):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for cell in ("column", "array", "linebank"):
        text = text.replace(f".include $ROOT/cells/{cell}.spice\n", "")
    text = text.replace(".include $ROOT/benches/linebank_cosim.inc\n", "")
    text = text.replace(".include $ROOT/benches/macro.inc\n", ".include standin.spice\n.include $ROOT/benches/macro.inc\n")
    text = text.replace("$ROOT", str(ROOT))
    lines = text.splitlines(keepends=True)
    (tmp_path / "standin.spice").write_text(macro)
    (tmp_path / "run.sp").write_text(lines[0] + PARAMS + "".join(lines[1:]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    return float(found[-1]) if found else None


def pattern_q_points(reads_flipped=()):
    cycles = benches.pattern_cycles()
    _, line = benches.sources(cycles)
    points = [[("0", "0")] for _ in range(4)]
    index = 0
    for cycle, (periods, holds) in zip(cycles, line.edges):
        if not cycle.checks:
            continue
        at = periods * PER + holds * 2e-6 + 0.25 * PER
        for bit in range(4):
            value = cycle.checks[bit] ^ ((index, bit) in reads_flipped)
            level = "{vcell}" if value else "0"
            points[bit] += [(f"{at:.4e}", points[bit][-1][1]), (f"{at + 1e-10:.4e}", level)]
        index += 1
    return points


def pattern_cells(wrong=()):
    return {(r, c): benches.pattern_final(r, c) ^ ((r, c) in wrong) for r in range(16) for c in range(16)}


@pytest.fixture(scope="module")
def include():
    benches.main(str(ROOT / "benches"))


def test_pattern_counts_no_error_on_a_right_macro(include, tmp_path):
    log = deck("pattern", stand_in(pattern_cells(), pattern_q_points()), tmp_path)
    assert figure(log, "errors") == 0, log[-2000:]


def test_pattern_counts_planted_errors(include, tmp_path):
    wrong_cells = {(0, 0), (7, 9), (15, 15)}
    wrong_reads = {(2, 1), (7, 3)}
    log = deck("pattern", stand_in(pattern_cells(wrong_cells), pattern_q_points(wrong_reads)), tmp_path)
    # read 7 is held and checked twice, at the end of its hold and before the next read
    assert figure(log, "errors") == 6, log[-2000:]


def test_pattern_gives_no_count_when_a_column_is_missing(include, tmp_path):
    log = deck("pattern", stand_in(pattern_cells(), pattern_q_points(), missing_column=5), tmp_path)
    assert figure(log, "errors") is None


def read_q_points(delays, wrong_bit=None):
    """q of each bit: the preset inverse, then the target's value after its delay (ns)."""
    line = Timeline(benches.read_cycles(), 1)
    target = line.edges[0][0] * PER + 0.1e-9 / 2
    points = []
    for bit in range(4):
        value = (benches.TARGET_DATA >> bit) & 1
        final = 1 - value if bit == wrong_bit else value
        at = target + delays[bit] * 1e-9
        points.append([("0", f"{{{1 - value}*vcell}}"), (f"{at - 5e-11:.5e}", f"{{{1 - value}*vcell}}"),
                       (f"{at + 5e-11:.5e}", f"{{{final}*vcell}}")])
    return points


@pytest.mark.parametrize("delays, worst", [
    ((2.0, 3.1, 1.0, 2.2), 3.1),
    ((2.2, 1.0, 3.1, 2.0), 3.1),
    ((0.3, 0.4, 0.5, 0.6), 0.6),
])
def test_read_takes_the_slowest_bit(include, tmp_path, delays, worst):
    cells = {(r, c): benches.read_state(r, c) for r in range(16) for c in range(16)}
    log = deck("read", stand_in(cells, read_q_points(delays)), tmp_path)
    assert figure(log, "access_ns") == pytest.approx(worst, abs=0.02), log[-2000:]


def test_read_gives_no_time_for_wrong_data(include, tmp_path):
    cells = {(r, c): benches.read_state(r, c) for r in range(16) for c in range(16)}
    log = deck("read", stand_in(cells, read_q_points((1, 1, 1, 1), wrong_bit=2)), tmp_path)
    assert figure(log, "access_ns") is None


def test_read_gives_no_time_when_a_cell_is_lost(include, tmp_path):
    cells = {(r, c): benches.read_state(r, c) for r in range(16) for c in range(16)}
    cells[(4, 9)] ^= 1
    log = deck("read", stand_in(cells, read_q_points((1, 1, 1, 1))), tmp_path)
    assert figure(log, "access_ns") is None
    assert "cells lost: 1" in log


def test_read_gives_no_time_when_q_loses_its_preset(include, tmp_path):
    cells = {(r, c): benches.read_state(r, c) for r in range(16) for c in range(16)}
    points = read_q_points((1, 1, 1, 1))
    points[2] = [("0", "{0*vcell}")]
    log = deck("read", stand_in(cells, points), tmp_path)
    assert figure(log, "access_ns") is None
    assert "q lost its preset" in log


def test_read_target_holds_both_values_against_adverse_columns():
    values = set()
    for bit in range(4):
        column = 4 * bit + benches.TARGET_WORD
        target = benches.read_state(benches.TARGET_ROW, column)
        values.add(target)
        for row in range(16):
            if row != benches.TARGET_ROW:
                assert benches.read_state(row, column) == 1 - target
    assert values == {0, 1}
    assert benches.read_cycles()[0].checks == [benches.read_state(benches.TARGET_ROW, 4 * b + 3) for b in range(4)]


def test_read_presets_q_to_the_inverse_of_the_target():
    lines = [x for x in benches.read().splitlines() if x.startswith(".ic") and "xseq.xq" in x]
    assert len(lines) == 4
    for bit, line in enumerate(lines):
        value = (benches.TARGET_DATA >> bit) & 1
        assert f"v(xdut.xseq.xq{bit}.qint)={'0' if value else '{vcell}'} " in line


def test_backtoback_expectations_follow_a_memory_model():
    cycles = benches.backtoback_cycles()
    memory, reads = memory_model(cycles)
    assert [c.checks for c in cycles if c.checks] == reads
    for (row, column), value in memory.items():
        assert benches.backtoback_final(row, column) == value


def test_backtoback_has_an_access_at_every_edge_and_reads_after_writes():
    cycles = benches.backtoback_cycles()
    accesses = [c for c in cycles if c.ce]
    assert cycles[:len(accesses)] == accesses and len(accesses) >= 8
    pairs = list(zip(accesses, accesses[1:]))
    assert any(a.we and not b.we and a.address == b.address for a, b in pairs)
    assert any(a.we and not b.we and a.address >> 2 == b.address >> 2 and a.address != b.address for a, b in pairs)
    assert any(not a.we and not b.we for a, b in pairs) and any(a.we and b.we for a, b in pairs)
    moved = [bit for c in accesses if c.checks for bit in c.checks]
    assert 0 in moved and 1 in moved


def test_wake_steps_follow_ready_with_one_rise_fall_and_input_change_an_access():
    from stimulus import ready_sources
    accesses = benches.wake_accesses()
    before = [Cycle(ce=1, we=1, address=0b111111), Cycle(ce=1, we=0, address=accesses[0].address, edge=False)]
    text, _ = ready_sources(before, accesses)
    lines = text.splitlines()
    # the clock: its fixed source, then a rise and a fall an access, in series, ending at src_clk
    clock = [line.split()[0] for line in lines if line.startswith("estep_clk_")]
    assert clock == [f"estep_clk_{kind}{k}" for k in range(len(accesses)) for kind in ("rise", "fall")]
    assert "estep_clk_rise1 src_clk_3 src_clk_2 step_rise1 0 {vpin}" in lines
    assert "estep_clk_fall2 src_clk src_clk_5 step_fall2 0 {-vpin}" in lines
    assert ".model ready_delay_rise1 d_buffer(rise_delay={0.12n + 1*per - 3p} fall_delay=1n)" in lines
    assert ".model ready_delay_fall2 d_buffer(rise_delay={0.12n + 2*per + per/2 - 3p} fall_delay=1n)" in lines
    # ce falls 1 ns after the last fall; the second access's inputs change 1 ns after the first
    assert [line.split()[0] for line in lines if line.startswith("estep_ce_")] == ["estep_ce_next2"]
    assert "estep_we_next0 src_we_1 src_we_0 step_next0 0 {vpin}" in lines
    assert ".model ready_delay_next0 d_buffer(rise_delay={0.12n + 0*per + per/2 + 1n - 3p} fall_delay=1n)" in lines
    # one latch, armed at twake and clocked by ready, starts every step
    assert "vready_arm ready_arm 0 pwl(0 0 {twake} 0 {twake+10p} {vpin})" in lines
    assert "aready_latch d_ready_arm d_ready null null d_ready_go null ready_latch" in lines
    assert sum(line.startswith("aready_delay_") and " d_ready_go " in line for line in lines) == 3 * len(accesses)
