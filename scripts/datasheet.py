import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
CURVE_TARGET = "make datasheet-runs datasheet"

# what each bench simulates besides its drawn cell
BENCHES = {
    "pattern": ("column", "schematic periphery, sequencer co-simulated from its RTL"),
    "power": ("column", "schematic periphery, sequencer co-simulated from its RTL"),
    "read": ("column", "schematic periphery and sequencer"),
    "wake": ("column", "schematic periphery and sequencer"),
    "sleep": ("column", "schematic periphery and sequencer"),
    "backtoback": ("column", "schematic periphery and sequencer"),
    "read_margin": ("column", "schematic read path"),
    "column_read": ("column", ""),
    "snm": ("bitcell", ""),
    "write": ("bitcell", "schematic timer and precharge"),
}
DRAWN = {"column": "extracted column", "bitcell": "extracted bit cell"}
OTHER_SOURCES = {
    "model": "timed model against the extracted column",
    "logic": "RTL and timed model in Icarus",
    "flow": "routed sequencer",
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    at: dict
    stretch: bool
    specified: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at most {self.high:g}" if self.high is not None else f"at least {self.low:g}"

    def margin(self, value):
        margins = [self.high - value] if self.high is not None else []
        margins += [value - self.low] if self.low is not None else []
        return min(margins, default=0.0)


@dataclass
class Record:
    row: str
    where: str
    corner: str
    conditions: dict
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Value:
    row: Row
    record: Record
    run: int
    source: str


# configurations

def listed(value):
    return value if isinstance(value, list) else [value]


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}")


def load_configs(folder):
    """Rows and corners of every configuration; the specification's rows first."""
    rows, corners = {}, {}
    for path in sorted(folder.glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = load_toml(path)
        name = config.get("name", path.stem)
        parts = [(load_toml(folder.parent / config["include"]), True)] if "include" in config else []
        parts.append((config, False))
        for part, _ in parts:
            for corner in part.get("corner", []):
                corners.setdefault(name, {})[corner["name"]] = {
                    "vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}
        for part, specified in parts:
            for spec in part.get("spec", []):
                rows[spec["name"]] = Row(
                    spec["name"], name, spec.get("about", spec["name"]), spec["figure"], spec.get("unit", ""),
                    spec.get("min"), spec.get("max"), spec.get("corners", list(corners.get(name, {}))),
                    {key: listed(value) for key, value in spec.get("at", {}).items()},
                    spec.get("stretch", False), specified)
    if not rows:
        raise DatasheetError(f"{folder} holds no configuration with rows")
    ordered = [row for row in rows.values() if row.specified] + [row for row in rows.values() if not row.specified]
    return {row.name: row for row in ordered}, corners


def load_pending(path):
    if not path.exists():
        return []
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(row, keys):
    return any(fnmatch.fnmatch(f"{row.config}:spec:{row.name}", key) for key in keys)


# values

def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def parse_where(where):
    words = where.split()
    if not words:
        raise ValueError("empty where")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise ValueError(f"sample {words[-1]}")
        sample = int(words[-1])
        words = words[:-2]
    conditions = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"'{word}' is not NAME=VALUE")
        conditions[key] = number(value) if number(value) is not None else value
    return words[0], conditions, sample


def read_records(path):
    """The records of one spec/values.csv, as signoff writes it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise DatasheetError(f"{path}: not a values.csv of signoff, whose header is {','.join(HEADER)}")
    records = []
    for index, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path} line {index}: {len(fields)} fields, not {len(HEADER)}")
        value = number(fields[2])
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"{path} line {index}: value '{fields[2]}' is not a finite number")
        try:
            corner, conditions, sample = parse_where(fields[1])
        except ValueError as error:
            raise DatasheetError(f"{path} line {index}: where '{fields[1]}' cannot be read ({error})")
        records.append(Record(fields[0], fields[1], corner, conditions, sample, value, fields[3], fields[4]))
    if not records:
        raise DatasheetError(f"{path}: holds no values")
    return records


def same(first, second):
    if isinstance(first, float) and isinstance(second, (int, float)):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-9)
    return str(first) == str(second)


def belongs(row, record, corners):
    """A record counts for its row only at the row's corners and conditions; signoff sim --at can move them."""
    if record.corner not in row.corners:
        return False
    expected = {key: [value] for key, value in corners[row.config][record.corner].items()}
    expected.update(row.at)
    return all(any(same(value, wanted) for wanted in expected[key])
               for key, value in record.conditions.items() if key in expected)


def drawn_in_run(values_path, cell):
    """True where the run simulated the cell's extraction; a run without a netlists folder used the configuration."""
    netlists = Path(values_path).parent.parent / "netlists"
    if (netlists / f"{cell}.spice").exists():
        return True
    return not (netlists / f"{cell}.schematic.spice").exists()


def source_of(bench, values_path, netlist):
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench not in BENCHES:
        return {"layout": "extracted", "configured": "extracted"}.get(netlist, netlist)
    cell, rest = BENCHES[bench]
    if not drawn_in_run(values_path, cell):
        return "schematic"
    return ", ".join(part for part in (DRAWN[cell], rest) if part)


def collect(paths, rows, corners, warn=print):
    """Values of every row, later files taking the place of earlier ones at the same point."""
    chosen = {}
    for run, path in enumerate(paths):
        records = read_records(path)
        unknown = sorted({record.row for record in records if record.row not in rows})
        if unknown:
            warn(f"datasheet: {path}: rows in no configuration, left out: {', '.join(unknown)}")
        moved = 0
        for record in records:
            row = rows.get(record.row)
            if row is None:
                continue
            if not belongs(row, record, corners):
                moved += 1
                continue
            conditions = tuple(sorted((key, value) for key, value in record.conditions.items() if key in row.at))
            key = (row.name, record.corner, conditions, record.sample)
            chosen[key] = Value(row, record, run, source_of(row.bench, path, record.netlist))
        if moved:
            warn(f"datasheet: {path}: {moved} value{'s' * (moved != 1)} at other corners or conditions than "
                 "their rows', left out")
    values = {}
    for value in chosen.values():
        values.setdefault(value.row.name, []).append(value)
    return values


def worst(values):
    return min(values, key=lambda value: value.row.margin(value.record.value))


# words

def significant(value):
    return f"{value:.4g}"


def describe(record):
    conditions = dict(record.conditions)
    mode = conditions.pop("mode", None)
    words = [record.corner]
    if mode is not None:
        words.append("low mode" if mode > 0.5 else "fast mode")
    supply = conditions.pop("vdd_low" if mode is not None and mode > 0.5 else "vdd", None)
    conditions.pop("vdd" if mode is not None and mode > 0.5 else "vdd_low", None)
    if supply is not None:
        words.append(f"vdd {supply:g} V")
    temp = conditions.pop("temp", None)
    if temp is not None:
        words.append(f"{temp:g} C")
    words += [f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in conditions.items()]
    if record.sample is not None:
        words.append(f"sample {record.sample}")
    return ", ".join(words)


def worst_at(values):
    if len({value.record.value for value in values}) == 1 and len(values) > 1:
        return "alike at every point"
    return describe(worst(values).record)


class Citations:
    """Runs named by label, or numbered in order where several runs gave values."""

    def __init__(self, labels, values):
        used = sorted({value.run for found in values.values() for value in found}) or [0]
        self.numbers = {run: index + 1 for index, run in enumerate(used)}
        self.labels = [labels[run] for run in used]

    @property
    def several(self):
        return len(self.labels) > 1

    def tag(self, values):
        if not self.several:
            return ""
        return " " + "".join(f"[{self.numbers[run]}]" for run in sorted({value.run for value in values}))

    def run_name(self, run, labels):
        if run in self.numbers and self.several:
            return f"run [{self.numbers[run]}]"
        return labels[run]

    def named(self, values):
        if not self.several:
            return self.labels[0]
        return ", ".join(f"run [{self.numbers[run]}]" for run in sorted({value.run for value in values}))


def status(row, values, pending):
    if not values:
        words = "not run"
    elif any(row.margin(value.record.value) < 0 for value in values):
        words = "missed"
    elif {value.record.corner for value in values} >= set(row.corners):
        words = "met"
    else:
        words = "met where run"
    if pending:
        words += ", pending"
    return words + " (stretch)" * row.stretch


def cell_text(text):
    return text.replace("|", "\\|").replace("*", "\\*")


def results_table(rows, values, corner_names, citations, pending_keys):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {name}" for name in corner_names]
    lines += ["     - Worst at", "     - Circuit", "     - Status"]
    for row in rows:
        found = values.get(row.name, [])
        lines += [f"   * - {cell_text(row.about)}", f"     - {row.limit}", f"     - {row.unit}"]
        for corner in corner_names:
            here = [value for value in found if value.record.corner == corner]
            if corner not in row.corners:
                text = ""
            elif not here:
                text = "not run"
            else:
                text = significant(worst(here).record.value) + citations.tag([worst(here)])
            lines.append(f"     - {text}")
        circuits = sorted({value.source for value in found})
        lines += [f"     - {worst_at(found) if found else ''}",
                  f"     - {'; '.join(circuits)}",
                  f"     - {status(row, found, is_pending(row, pending_keys))}"]
    return lines


def row_phrase(rows, values, name, citations):
    """'3.836 ns at ss_cold, fast mode, vdd 1.08 V, -20 C (extracted column, ..., run)', or None."""
    found = values.get(name, [])
    if name not in rows or not found:
        return None
    least = worst(found)
    circuits = "; ".join(sorted({value.source for value in found}))
    return (f"{significant(least.record.value)} {rows[name].unit} at {describe(least.record)} "
            f"({circuits}, {citations.named([least])})")


def log_figures(values_path, value):
    """Figures that a run printed beside its row's, read from the run's log."""
    folder = Path(values_path).parent / value.row.bench / re.sub(r"[ =]", "_", value.record.where)
    found = {}
    for log in (folder / "run.log", folder / "post.log"):
        if log.exists():
            found.update({key: float(text) for key, text in
                          re.findall(r"(?m)^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log.read_text())})
    return found


def substitutions(rows, values, paths, citations):
    """One or two sentences for each figure that the datasheet's text quotes."""
    runs = "these runs" if citations.several else "this run"

    def sentence(name, opening):
        phrase = row_phrase(rows, values, name, citations)
        if phrase is None:
            return f"The row {name} was not run in {runs}."
        return f"{opening} {phrase}, against {rows[name].limit} {rows[name].unit}."

    def split(name):
        found = values.get(name, [])
        return log_figures(paths[worst(found).run], worst(found)) if found else {}

    text = {
        "access": " ".join([sentence("read_fast", "The slowest fast-mode read took"),
                            sentence("read_low", "The slowest low-mode read took"),
                            sentence("read_low_068", "The slowest low-mode read at the stretch row's supply took")]),
        "wake": sentence("wake", "The slowest wake took"),
        "write": " ".join([sentence("write_1_time_fast", "The slowest write of a 1 in fast mode took"),
                           sentence("write_1_time_low", "The slowest write of a 1 in low mode took")]),
        "snm": sentence("hold_snm", "The least hold SNM over the mismatch samples was"),
        "model": sentence("model_agreement", "The largest difference between the model's fast-mode read and the "
                                             "transistors' was"),
        "power": sentence("active_power", "Active power was"),
        "sleep": sentence("sleep_current", "In sleep the macro drew"),
    }

    energy = split("active_power")
    if "read_pj" in energy and "write_pj" in energy:
        text["power"] += (f" A read took {significant(energy['read_pj'])} pJ and a write {significant(energy['write_pj'])} pJ "
                          "in that run.")

    currents = split("sleep_current")
    supplies = {"vdd": currents.get("vdd_ua"), "vwl": currents.get("vwl_ua"), "vddl": currents.get("vddl_ua")}
    if None not in supplies.values():
        total = sum(supplies.values())
        shares = [f"{significant(current)} uA ({100 * current / total:.0f} %) from {pin}"
                  for pin, current in supplies.items()]
        text["sleep"] += f" Of that, {shares[0]}, {shares[1]} and {shares[2]}."
    elif values.get("sleep_current"):
        text["sleep"] += " The run's log of that point gives no split by supply."
    return text


def verdict(paths):
    found = []
    for run, path in enumerate(paths):
        report = Path(path).parent.parent / "report.json"
        if report.exists():
            try:
                found.append((run, Path(path).parent.parent.name, json.loads(report.read_text())["verdict"]))
            except (ValueError, KeyError):
                raise DatasheetError(f"{report}: not a report of signoff")
    return found


def areas(paths, labels, citations):
    found = {}
    for run, path in enumerate(paths):
        report = Path(path).parent.parent / "report.json"
        if report.exists():
            for name, value in json.loads(report.read_text()).get("figures", {}).items():
                if name.endswith(".area_um2"):
                    found[name.removesuffix(".area_um2")] = (value, citations.run_name(run, labels))
    if not found:
        return "No area was measured in the runs behind these results."
    drawn = {"column": "the column", "bitcell": "the bit cell"}
    parts = [f"{significant(value)} um² for {drawn.get(cell, cell)} ({label})" for cell, (value, label) in found.items()]
    return f"The areas that signoff measured on the drawn layouts are {' and '.join(parts)}."


def parameter_files(paths):
    files = []
    for path in paths:
        files += sorted(Path(path).parent.glob("model/*/linebank_timing_*.svh"))
    return files


# curves

def need(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing; make datasheet-runs simulates the curves and writes it")
    return path


def curve_records(folder, name):
    return read_records(need(folder / name / "spec" / "values.csv"))


def access_points(folder, rows):
    points = {}
    for name in ("read_fast", "read_low"):
        for record in curve_records(folder, name):
            if record.row in rows and rows[record.row].figure == "read.access_ns":
                mode = int(record.conditions.get("mode", 0) > 0.5)
                supply = record.conditions.get("vdd_low" if mode else "vdd")
                if supply is None:
                    raise DatasheetError(f"{folder / name}: '{record.where}' names no supply")
                points.setdefault(mode, {})[supply] = record
    if set(points) != {0, 1}:
        missing = "low" if 0 in points else "fast"
        raise DatasheetError(f"{folder}: the read runs hold no read access time in {missing} mode")
    return {mode: sorted(found.items()) for mode, found in points.items()}


def sleep_points(folder, rows):
    points = {}
    for record in curve_records(folder, "sleep"):
        if record.row in rows and rows[record.row].figure == "sleep.current_ua":
            points.setdefault(record.corner, {})[record.conditions.get("temp")] = record
    if not points or None in {temp for found in points.values() for temp in found}:
        raise DatasheetError(f"{folder / 'sleep'}: no sleep current at a named temperature")
    return {corner: sorted(found.items()) for corner, found in points.items()}


def read_curve(path):
    lines = [line.split() for line in need(path).read_text().splitlines() if line.strip()]
    header = [word.lower() for word in lines[0]] if lines else []
    if "v(q)" not in header or "v(qb)" not in header or len(lines) < 3:
        raise DatasheetError(f"{path}: not a sweep of v(q) and v(qb)")
    q, qb = header.index("v(q)"), header.index("v(qb)")
    try:
        return [(float(fields[q]), float(fields[qb])) for fields in lines[1:]]
    except (ValueError, IndexError):
        raise DatasheetError(f"{path}: a line of the sweep is not numeric")


def butterfly_curves(folder, rows):
    records = [record for record in curve_records(folder, "snm")
               if record.row in rows and rows[record.row].figure == "snm.hold_mv"]
    if not records:
        raise DatasheetError(f"{folder / 'snm'}: the run holds no hold SNM")
    curves = []
    for record in records:
        point = folder / "snm" / "spec" / "snm" / re.sub(r"[ =]", "_", record.where)
        curves.append((record, read_curve(point / "snm_inv1.txt"), read_curve(point / "snm_inv2.txt")))
    return curves


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing; make datasheet installs it into build/venv")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def plot_access(points, rows, path):
    plt = pyplot()
    chart, axes = plt.subplots(1, 2, figsize=(6.0, 2.4), dpi=100)
    for axis, mode, title, row in ((axes[0], 0, "fast mode", "read_fast"), (axes[1], 1, "low mode", "read_low")):
        supplies = [supply for supply, _ in points[mode]]
        axis.plot(supplies, [record.value for _, record in points[mode]], "o-", color="tab:blue")
        if row in rows and rows[row].high is not None:
            axis.axhline(rows[row].high, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("vdd (V)", fontsize=8)
        axis.set_ylim(bottom=0)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("read access (ns)", fontsize=8)
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


def plot_sleep(points, rows, path):
    plt = pyplot()
    chart, axis = plt.subplots(figsize=(3.6, 2.6), dpi=100)
    for corner, found in points.items():
        axis.semilogy([temp for temp, _ in found], [record.value for _, record in found], "o-", label=corner)
    row = rows.get("sleep_current")
    if row and row.high is not None:
        axis.axhline(row.high, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("sleep current (uA)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


def plot_butterfly(curves, path):
    plt = pyplot()
    chart, axis = plt.subplots(figsize=(3.0, 3.0), dpi=100)
    least = min(curves, key=lambda curve: curve[0].value)
    for record, inv1, inv2 in curves:
        if record is least[0]:
            continue
        for points in (inv1, inv2):
            axis.plot([q for q, _ in points], [qb for _, qb in points], color="0.75", linewidth=0.6)
    for points in (least[1], least[2]):
        axis.plot([q for q, _ in points], [qb for _, qb in points], color="tab:blue", linewidth=1.2)
    axis.set_xlabel("q (V)", fontsize=8)
    axis.set_ylabel("qb (V)", fontsize=8)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


def conditions_of(records):
    corners = sorted({record.corner for record in records})
    temps = sorted({record.conditions["temp"] for record in records if "temp" in record.conditions})
    words = " and ".join(corners)
    return words + (" and " + ", ".join(f"{temp:g}" for temp in temps) + " C" if temps else "")


def curves_section(folder, rows, plots):
    if folder is None:
        return ["The curves of read access time against supply, sleep current against temperature and the bit cell's "
                f"butterfly at 0.72 V have not been simulated yet. They are made by ``{CURVE_TARGET}``.", ""]
    label = need(folder / "label").read_text().strip()
    if not label:
        raise DatasheetError(f"{folder / 'label'} is empty; make datasheet-runs names its run there")
    access = access_points(folder, rows)
    sleep = sleep_points(folder, rows)
    butterfly = butterfly_curves(folder, rows)
    plots.mkdir(parents=True, exist_ok=True)
    plot_access(access, rows, plots / "datasheet_access.png")
    plot_sleep(sleep, rows, plots / "datasheet_sleep.png")
    plot_butterfly(butterfly, plots / "datasheet_butterfly.png")

    read_points = [record for found in access.values() for _, record in found]
    sleep_records = [record for found in sleep.values() for _, record in found]
    least = min(butterfly, key=lambda curve: curve[0].value)[0]
    read_source = source_of("read", folder / "read_fast" / "spec" / "values.csv", read_points[0].netlist)
    sleep_source = source_of("sleep", folder / "sleep" / "spec" / "values.csv", sleep_records[0].netlist)
    snm_source = source_of("snm", folder / "snm" / "spec" / "values.csv", least.netlist)
    return [
        ".. figure:: datasheet_access.png", "",
        f"   Read access time against supply at {conditions_of(read_points)}, fast mode on the left and low mode "
        f"on the right, with the specification's limit dashed ({read_source}, {label}).", "",
        ".. figure:: datasheet_sleep.png", "",
        f"   Sleep current in low mode at vdd {sleep_records[0].conditions.get('vdd_low', 0):g} V against temperature, "
        f"with the specification's limit dashed ({sleep_source}, {label}).", "",
        ".. figure:: datasheet_butterfly.png", "",
        f"   Hold butterfly of the bit cell at {conditions_of([least])}, vdd {least.conditions.get('vdd', 0):g} V, "
        f"{len(butterfly)} mismatch samples, with the least SNM ({significant(least.value)} mV, sample {least.sample}) "
        f"drawn dark ({snm_source}, {label}).", "",
    ]


# page

def page(paths, labels, rows, corners, values, pending_keys, curves, plots):
    citations = Citations(labels, values)
    corner_names = list(dict.fromkeys(name for config in corners.values() for name in config))
    lines = ["..", "   generated by scripts/datasheet.py (make datasheet); edit the script, not this file", ""]
    replacements = substitutions(rows, values, paths, citations)
    replacements["area"] = areas(paths, labels, citations)
    for name, text in replacements.items():
        lines += [f".. |{name}| replace:: {text}", ""]

    if citations.several:
        lines += ["The measured values in this datasheet come from separate runs, each on the design as it stood "
                  "when it ran, and not from one sign-off run. Each value carries the number of its run:", ""]
        lines += [f"{index + 1}. {label}" for index, label in enumerate(citations.labels)] + [""]
    else:
        lines += [f"The measured values in this datasheet come from the {citations.labels[0]}.", ""]
    lines += ["Each corner's cell holds the worst value there over the row's conditions and mismatch samples, and "
              "the worst of all is placed under Worst at. A blank cell is a corner that the row does not name, and "
              "not run marks one that it names but that the run did not reach. A pending row stands in the project's "
              "list of open items.", ""]
    for run, name, word in verdict(paths):
        cited = f" ({citations.run_name(run, labels)})" if citations.several else ""
        lines += [f"The sign-off run of configuration {name}{cited} ended with SIGNOFF {word}.", ""]

    for title, chosen in (("Rows of the specification", [row for row in rows.values() if row.specified]),
                          ("The project's own rows", [row for row in rows.values() if not row.specified])):
        if chosen:
            lines += [title, "~" * len(title), ""]
            lines += results_table(chosen, values, corner_names, citations, pending_keys) + [""]

    files = parameter_files(paths)
    lines += ["Model parameter files", "~~~~~~~~~~~~~~~~~~~~~", ""]
    if files:
        lines += ["The model testbench wrote a parameter file at each of these points, as "
                  "``spec/model/POINT/linebank_timing_CORNER.svh`` in the run's output folder:", ""]
        lines += [f"- ``{path.parent.name}``" for path in files] + [""]
    else:
        lines += ["No parameter file of the timed model was found beside the values.", ""]

    lines += ["Curves", "~~~~~~", ""] + curves_section(curves, rows, plots)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet results from signoff's spec/values.csv")
    parser.add_argument("values", nargs="+", type=Path, help="spec/values.csv of a run, later ones taking precedence")
    parser.add_argument("--run", action="append", required=True,
                        help="the run that made the values, once for all or once for each file")
    parser.add_argument("--curves", type=Path, help="folder of make datasheet-runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_results.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff")
    args = parser.parse_args(argv)
    if len(args.run) not in (1, len(args.values)):
        parser.error(f"give --run once, or once for each of the {len(args.values)} files")
    labels = args.run * len(args.values) if len(args.run) == 1 else args.run
    if any(not label.strip() for label in labels):
        parser.error("a run label is empty")

    try:
        rows, corners = load_configs(args.config)
        values = collect(args.values, rows, corners, warn=lambda text: print(text, file=sys.stderr))
        text = page(args.values, labels, rows, corners, values, load_pending(args.config / "pending"),
                    args.curves, args.plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
