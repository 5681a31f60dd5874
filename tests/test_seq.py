import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "linebank_seq.sv"
BENCH = ROOT / "tests" / "rtl" / "linebank_seq_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "linebank_seq_reset_tb.sv"
GENERATOR = ROOT / "scripts" / "seq_spice.py"

SEQ_PORTS = (
    "clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 sleep rst_n done dwl pgood cgood dout0 dout1 dout2 dout3 "
    "q0 q1 q2 q3 ready ra0 ra1 ra2 ra3 wlreq wr rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 "
    "dr0 dr1 dr2 dr3 wden rd vddc vddl vss"
)


def kit_stdcell():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"bench printed no single '{name} = N' line:\n{text}"
    return int(found[0])


def run_bench(tmp_path, sources, bench):
    image = tmp_path / (bench.stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def build():
    subprocess.run(["make", "-C", str(ROOT), "seq"], check=True, capture_output=True, text=True, timeout=300)
    return ROOT / "build"


def gate_sources(build):
    models = kit_stdcell() / "verilog"
    return [build / "linebank_seq.v", models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]


# icarus benches

def test_rtl_reset_leaves_no_unknown_output(tmp_path):
    code, text = run_bench(tmp_path, [RTL], RESET_BENCH)
    assert figure(text, "unknown_outputs") == 0, text
    assert figure(text, "failures") == 0, text
    assert figure(text, "checks") > 100
    assert code == 0


def test_rtl_bench_passes(tmp_path):
    code, text = run_bench(tmp_path, [RTL], BENCH)
    assert figure(text, "failures") == 0, text
    assert figure(text, "checks") > 1000
    assert code == 0


def test_netlist_reset_leaves_no_unknown_output(tmp_path, build):
    code, text = run_bench(tmp_path, gate_sources(build), RESET_BENCH)
    assert figure(text, "unknown_outputs") == 0, text
    assert figure(text, "failures") == 0, text
    assert code == 0


def test_netlist_bench_passes(tmp_path, build):
    code, text = run_bench(tmp_path, gate_sources(build), BENCH)
    assert figure(text, "failures") == 0, text
    assert code == 0


def test_bench_catches_a_broken_sequencer(tmp_path):
    broken = tmp_path / "broken.sv"
    source = RTL.read_text()
    assert "assign wlreq = busy & ~ended;" in source
    broken.write_text(source.replace("assign wlreq = busy & ~ended;", "assign wlreq = busy;"))
    code, text = run_bench(tmp_path, [broken], BENCH)
    assert figure(text, "failures") > 0
    assert code != 0


# synthesised subcircuit

def kit_ports():
    ports = {}
    for line in (kit_stdcell() / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def test_synthesised_subcircuit_uses_kit_cells(build):
    lines = (build / "linebank_seq.spice").read_text().splitlines()
    assert lines[0].startswith("*") and "generated" in lines[0] and "scripts/seq_spice.py" in lines[0]
    top = lines.index(".subckt linebank_seq " + SEQ_PORTS)
    core = [i for i, line in enumerate(lines) if line.startswith(".subckt linebank_seq_core ")]
    assert core == [1] and core[0] < top
    assert lines[-1] == ".ends"

    ports = kit_ports()
    modules = json.loads((build / "linebank_seq.json").read_text())["modules"]
    for name, first, supply in (("linebank_seq_core", 2, "vdd"), ("linebank_seq", top + 1, "vddl")):
        body = lines[first:lines.index(".ends", first)]
        cells = modules[name]["cells"]
        assert len(body) == len(cells) > 15
        for line in body:
            fields = line.split()
            assert fields[0].startswith("X")
            kind, nets = fields[-1], fields[1:-1]
            if kind == "linebank_seq_core":
                assert nets[-2:] == ["vddc", "vss"]
                continue
            assert kind in ports and "sdf" not in kind
            assert len(nets) == len(ports[kind])
            assert nets[ports[kind].index("VDD")] == supply
            assert nets[ports[kind].index("VSS")] == "vss"


def test_core_holds_the_flops_and_the_latches_stay_on(build):
    lines = (build / "linebank_seq.spice").read_text().splitlines()
    top = next(i for i, line in enumerate(lines) if line.startswith(".subckt linebank_seq "))
    core, always_on = lines[1:top], lines[top:]
    assert sum("sg13g2_dfrbpq" in line for line in core) == 18
    assert not any("sg13g2_dfrbpq" in line for line in always_on)
    assert sum(line.endswith(" sg13g2_dlhq_1") for line in always_on) == 4
    # the core's one latch is alive, which opens only while the core is idle and is on its own supply
    assert [line.split()[0] for line in core if "sg13g2_dlhq" in line] == ["Xalive"]
    assert not any(" tiehi " in f" {line} " or "sg13g2_tiehi" in line for line in core)


# generator

CELLS = """* cells for the generator tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.SUBCKT sg13g2_nand2_1 Y A
+ B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
"""


def small_netlist():
    def cell(kind, connections, outputs):
        directions = {pin: "output" if pin in outputs else "input" for pin in connections}
        return {"hide_name": 1, "type": kind, "parameters": {}, "attributes": {},
                "port_directions": directions, "connections": connections}

    return {
        "modules": {
            "pair": {
                "attributes": {"top": "00000000000000000000000000000001"},
                "ports": {
                    "a": {"direction": "input", "bits": [2, 3]},
                    "en": {"direction": "input", "bits": [4]},
                    "y": {"direction": "output", "bits": [5, 6]},
                },
                "cells": {
                    "$abc$1": cell("sg13g2_nand2_1", {"A": [2], "B": [4], "Y": [7]}, {"Y"}),
                    "$abc$2": cell("sg13g2_inv_1", {"A": [7], "Y": [5]}, {"Y"}),
                    "$abc$3": cell("sg13g2_and2_1", {"A": [3], "B": ["1"], "X": [6]}, {"X"}),
                },
                "netnames": {
                    "mid": {"hide_name": 0, "bits": [7]},
                    "$abc$n8": {"hide_name": 1, "bits": [7]},
                },
            },
        },
    }


KNOWN = """* generated by scripts/seq_spice.py from the synthesised netlist; edit the RTL, not this file
.subckt pair en a0 a1 y1 y0 vddl vss
X0 mid a0 en vddl vss sg13g2_nand2_1
Xy0 y0 mid vddl vss sg13g2_inv_1
Xy1 y1 a1 vddl vddl vss sg13g2_and2_1
.ends
"""


def nested_netlist():
    netlist = small_netlist()
    inner = netlist["modules"].pop("pair")
    del inner["attributes"]["top"]
    netlist["modules"]["inner"] = inner
    netlist["modules"]["sg13g2_inv_1"] = {"attributes": {"blackbox": "00000000000000000000000000000001"},
                                          "ports": {}, "cells": {}}
    netlist["modules"]["outer"] = {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {
            "a": {"direction": "input", "bits": [2, 3]},
            "en": {"direction": "input", "bits": [4]},
            "y": {"direction": "output", "bits": [5, 6]},
            "z": {"direction": "output", "bits": [8]},
        },
        "cells": {
            "core": {"hide_name": 0, "type": "inner", "parameters": {}, "attributes": {},
                     "connections": {"a": [2, 3], "en": [4], "y": [5, 6]}},
            "$abc$9": {"hide_name": 1, "type": "sg13g2_inv_1", "parameters": {}, "attributes": {},
                       "port_directions": {"A": "input", "Y": "output"},
                       "connections": {"A": [6], "Y": [8]}},
        },
        "netnames": {},
    }
    return netlist


NESTED = """* generated by scripts/seq_spice.py from the synthesised netlist; edit the RTL, not this file
.subckt inner a0 a1 en y0 y1 vdd vss
X0 mid a0 en vdd vss sg13g2_nand2_1
Xy0 y0 mid vdd vss sg13g2_inv_1
Xy1 y1 a1 vdd vdd vss sg13g2_and2_1
.ends

.subckt outer a0 a1 en y0 y1 z vsw vddl vss
Xcore a0 a1 en y0 y1 vsw vss inner
Xz z y1 vddl vss sg13g2_inv_1
.ends
"""


def generate(tmp_path, netlist, *options):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    source = tmp_path / "netlist.json"
    source.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(GENERATOR), "--cells", str(cells), "-o", str(output),
                             *options, str(source)], capture_output=True, text=True)
    return result, output


def test_known_netlist_gives_known_spice(tmp_path):
    result, output = generate(tmp_path, small_netlist(), "--ports", "en a0 a1 y1 y0 vddl vss")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == KNOWN


def test_nested_module_takes_its_own_supply(tmp_path):
    result, output = generate(tmp_path, nested_netlist(), "--domain", "inner=vsw",
                              "--ports", "a0 a1 en y0 y1 z vsw vddl vss")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == NESTED


def test_domain_of_a_module_not_instantiated_fails(tmp_path):
    failure(*generate(tmp_path, nested_netlist(), "--domain", "other=vsw"), "no instance of ['other']")


def test_nested_instance_with_a_missing_bit_fails(tmp_path):
    netlist = nested_netlist()
    netlist["modules"]["outer"]["cells"]["core"]["connections"]["a"] = [2]
    failure(*generate(tmp_path, netlist, "--domain", "inner=vsw"), "garbled connection")


def test_default_port_order_follows_the_netlist(tmp_path):
    result, output = generate(tmp_path, small_netlist())
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1] == ".subckt pair a0 a1 en y0 y1 vddl vss"


def failure(result, output, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert not output.exists()


def test_missing_cell_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["pair"]["cells"]["$abc$2"]["type"] = "sg13g2_inv_9"
    failure(*generate(tmp_path, netlist), "sg13g2_inv_9 has no subcircuit")


def test_unconnected_pin_fails(tmp_path):
    netlist = small_netlist()
    del netlist["modules"]["pair"]["cells"]["$abc$1"]["connections"]["B"]
    failure(*generate(tmp_path, netlist), "leaves pin B unconnected")


def test_undriven_input_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["pair"]["cells"]["$abc$2"]["connections"]["A"] = [9]
    failure(*generate(tmp_path, netlist), "undriven net")


def test_truncated_json_fails(tmp_path):
    text = json.dumps(small_netlist())
    failure(*generate(tmp_path, text[: len(text) // 2]), "not valid JSON")


def test_garbled_connection_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["pair"]["cells"]["$abc$2"]["connections"]["A"] = [7, 2]
    failure(*generate(tmp_path, netlist), "garbled connection")


def test_netlist_without_cells_fails(tmp_path):
    netlist = small_netlist()
    del netlist["modules"]["pair"]["cells"]
    failure(*generate(tmp_path, netlist), "no 'cells' table")


def test_port_order_that_misses_a_port_fails(tmp_path):
    result, output = generate(tmp_path, small_netlist(), "--ports", "en a0 a1 y0 vddl vss")
    failure(result, output, "port order does not match")


def test_cell_file_without_subcircuits_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* nothing here\n")
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(small_netlist()))
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(GENERATOR), "--cells", str(cells), "-o", str(output), str(source)],
                            capture_output=True, text=True)
    failure(result, output, "no .subckt found")
