import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODES = {"FAST": 0, "LOW": 1}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|no such (vector|variable)|"
                     r"undefined parameter|unable to (open|find)|not a valid|too (few|many) parameters", re.I | re.M)

BLOCKS = {
    "sequencer": ["core_wake_ns", "request_ns", "request_end_ns", "release_ns"],
    "read_path": ["trip_pct", "decoder_ns", "wordline_ns", "bitline_ns", "sense_ns", "dummy_ns", "chain_ns",
                  "cutoff_ns", "restore_ns"],
    "write_path": ["driver_ns", "write_one_ns", "write_zero_ns", "write_line_ns", "restore_ns"],
    "wake": ["header_ns", "line_ns"],
}

# the end of the window through the sequencer is simulated in fast mode only, since in low mode it
# would cost as much again as the request
FAST_ONLY = {"request_end_ns", "release_ns"}

# lines that the simulated column shares with the others, and how many others load them
SHARED = {"rwl_wire": ("rwl15", 15), "wwl_wire": ("wwl15", 15), "vgn_wire": ("vgn", 3), "vgp_wire": ("vgp", 3),
          "pre_wire": ("pre", 3), "wpu_wire": ("wpu", 3), "wwlb_wire": ("wwlb", 3), "rbl_wire": ("rbl", 1),
          "wbl_wire": ("wbl", 1), "vg_wire": ("vg", 1)}

GROUPS = {"read path": ["REQUEST", "DECODER", "CUTOFF", "WORDLINE", "BITLINE", "SENSE"], "timer": ["DUMMY", "CHAIN"],
          "write and restore": ["DRIVER", "WRITE", "RESTORE"], "wake": ["HEADER_WAKE", "LINE_WAKE", "CORE_WAKE"]}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    number, suffix = re.fullmatch(rf"({NUMBER})([a-z]*)", text.lower()).groups()
    return float(number) * (1e6 if suffix.startswith("meg") else scale.get(suffix[:1], 1.0))


# couplings count to ground: the other columns' lines hold still while a row or a select moves
def wiring(netlist):
    text = netlist.read_text()
    column = re.search(r"(?ims)^\.subckt\s+column\s.*?^\.ends", text)
    if not column:
        raise BenchError(f"{netlist} holds no column")
    found = {}
    for nodes, value in re.findall(rf"(?im)^c\S*\s+(\S+\s+\S+)\s+({NUMBER}[a-z]*)", column[0]):
        for node in nodes.lower().split():
            found[node] = found.get(node, 0.0) + spice_number(value)
    loads = {name: count * found.get(line, 0.0) for name, (line, count) in SHARED.items()}
    return loads | routes(text, netlist)


# the floorplan's wire on the periphery's nets, as route_<net>
def routes(text, netlist):
    wires = re.search(r"(?ims)^\.subckt\s+wires\s.*?^\.ends", text)
    if not wires:
        raise BenchError(f"{netlist} holds no wires")
    found = re.findall(rf"(?im)^c\S*\s+(\S+)\s+vss\s+({NUMBER}[a-z]*)", wires[0])
    if not found:
        raise BenchError(f"the wires in {netlist} hold no capacitor")
    return {f"route_{net.lower()}": spice_number(value) for net, value in found}


def compose(folder, name, body, params):
    lines = body.read_text().split("\n")
    text = [f"{lines[0]}, at {os.environ.get('SIGNOFF_CORNER', 'no corner')}",
            f'.include "{setting("HEADER")}"', f'.include "{setting("NETLIST")}"',
            *(f".param {key}={value:.6g}" for key, value in params.items()),
            *(line for line in lines[1:] if line.strip().lower() != ".end"), ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text))
    return deck


def ngspice(deck):
    log = deck.with_suffix(".log")
    start = cpu_seconds()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=deck.parent)
    with open(deck.parent / "cpu.log", "a") as times:
        times.write(f"{deck.name} {cpu_seconds() - start:.1f} s\n")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    if found := FAILURE.search(text):
        raise BenchError(f"ngspice on {deck.name}: {found[0].strip()}; see {log}")
    return text


def figures(text, names, where):
    found = dict(re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def simulate_blocks(folder):
    loads = wiring(Path(setting("NETLIST")))
    measured = {}
    for mode, level in MODES.items():
        for block, names in BLOCKS.items():
            deck = compose(folder, f"{block}_{mode.lower()}", DECKS / f"{block}.sp", {"mode": level, **loads})
            wanted = [name for name in names if mode == "FAST" or name not in FAST_ONLY]
            measured[block, mode] = figures(ngspice(deck), wanted, deck.name)
    return measured


def parameters(measured):
    found = {}
    fast = measured["sequencer", "FAST"]
    for mode in MODES:
        sequencer, read, write, wake = (measured[block, mode] for block in BLOCKS)

        # the sequencer's done and release paths are gate chains like its request path, and scale with it
        scale = sequencer["request_ns"] / fast["request_ns"]
        request_end, release = fast["request_end_ns"] * scale, fast["release_ns"] * scale

        # read path
        found[f"REQUEST_{mode}"] = sequencer["request_ns"]
        found[f"DECODER_{mode}"] = read["decoder_ns"]
        # the model's request falls at done at once, so the cutoff carries the sequencer's own delay
        found[f"CUTOFF_{mode}"] = request_end + read["cutoff_ns"]
        found[f"WORDLINE_{mode}"] = read["wordline_ns"]
        found[f"BITLINE_{mode}"] = read["bitline_ns"]
        found[f"SENSE_{mode}"] = read["sense_ns"]

        # the dummy line may rise ahead of the addressed row, which no model delay can, so that head start comes off the chain
        found[f"DUMMY_{mode}"] = max(read["dummy_ns"], 0.0)
        found[f"CHAIN_{mode}"] = read["chain_ns"] + min(read["dummy_ns"], 0.0)

        # write and restore
        found[f"DRIVER_{mode}"] = write["driver_ns"]
        # the model counts a write from the read word line, which rises ahead of the write word line
        found[f"WRITE_{mode}"] = max(write["write_one_ns"], write["write_zero_ns"]) + write["write_line_ns"] - read["wordline_ns"]
        # the model drops the selects with the dummy line, and the sequencer releases wden as it releases rd
        found[f"RESTORE_{mode}"] = release + max(read["restore_ns"], write["restore_ns"])

        # wake
        found[f"HEADER_WAKE_{mode}"] = wake["header_ns"]
        found[f"LINE_WAKE_{mode}"] = wake["line_ns"]
        found[f"CORE_WAKE_{mode}"] = sequencer["core_wake_ns"]

    negative = [name for name, value in found.items() if value < 0 or value == 0 and not name.startswith("DUMMY")]
    if negative:
        raise BenchError(f"block delays not positive: {', '.join(negative)}")
    return found


# MODEL_RUN names the run in the file's first line, for example "CI run of commit abc1234"
def write_timing(path, found, corner):
    run = os.environ.get("MODEL_RUN", "").strip() or "a signoff run"
    lines = [f"// generated by scripts/model_bench.py in {run} at {corner}; fast mode at {setting('VDD')} V, "
             f"low mode at {setting('VDD_LOW')} V, {setting('TEMP')} C, from its block benches"]
    for group, names in GROUPS.items():
        lines += ["", f"// {group}"]
        lines += [f"localparam real {name}_{mode} = {found[f'{name}_{mode}']:.4f};" for name in names for mode in MODES]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, timing):
    image = folder / "model_read.vvp"
    sources = ["rtl/linebank_analog.sv", "rtl/linebank.sv", "rtl/linebank_seq.sv", "tests/rtl/linebank_model_read_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", "rtl", f'-DLINEBANK_TIMING="{timing}"', "-o", str(image), *sources],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / "model_read.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"the model's read bench did not compile; see {folder / 'model_read.compile.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "model_read.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the model's read bench failed; see {folder / 'model_read.log'}")
    names = ["model_read_ns", "model_read_low_ns", "window_margin_fast_ns", "window_margin_low_ns", "model_read_errors"]
    return figures(ran.stdout, names, "the model's read bench")


# benches/read.sp with its files read in, less those that only define cells the netlist already holds
def macro_read(folder):
    netlist = Path(setting("NETLIST"))
    files = [netlist, *(Path(name) for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)', netlist.read_text()))]
    given = {name.lower() for path in files for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}

    def expand(path):
        kept = []
        for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
            included = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)', line)
            if not included:
                kept.append(line)
                continue
            other = Path(included[1])
            defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", other.read_text())}
            if not defined or not defined <= given:
                kept += [line for line in expand(other) if line.strip().lower() != ".end"]
        return kept

    body = folder / "macro_read_body.sp"
    body.write_text("\n".join(expand(ROOT / "benches" / "read.sp")))
    deck = compose(folder, "macro_read", body, {})
    return figures(ngspice(deck), ["access_ns"], "the macro's read")["access_ns"]


def main():
    if sys.argv[1:] not in ([], ["--blocks"]):
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; --blocks leaves out the macro's read")
    if "SIGNOFF_MODE" in os.environ:
        raise BenchError("the bench runs both modes itself, so a row may not set mode")
    blocks_only = sys.argv[1:] == ["--blocks"]
    folder = Path(setting("DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.log").write_text("")

    start = cpu_seconds()
    found = parameters(simulate_blocks(folder))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    timing = folder / f"linebank_timing_{corner}.svh"
    write_timing(timing, found, corner)
    model = run_model(folder, timing)
    block_cpu = cpu_seconds() - start

    if not blocks_only:
        transistor = macro_read(folder)
        print(f"read_error_pct = {100 * abs(model['model_read_ns'] - transistor) / transistor:.3f}")
        print(f"transistor_read_ns = {transistor:.4f}")
    for name, value in model.items():
        print(f"{name} = {value:.0f}" if name == "model_read_errors" else f"{name} = {value:.4f}")

    # window over read, both from the clock edge
    print(f"window_ratio_fast = {1 + model['window_margin_fast_ns'] / model['model_read_ns']:.4f}")
    print(f"window_ratio_low = {1 + model['window_margin_low_ns'] / model['model_read_low_ns']:.4f}")
    for name, value in found.items():
        print(f"{name.lower()}_ns = {value:.4f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    if not blocks_only:
        print(f"read_cpu_s = {cpu_seconds() - start - block_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
