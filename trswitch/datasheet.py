"""doc/datasheet.md and its plots, from the last sign-off run, the model's tables and an AC sweep of the extracted arms."""

import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import raw, sim
from .measure import network
from .measure.compression import p1db
from .measure.error import MeasureError

ROOT = sim.ROOT
CONFIG = ROOT / "signoff" / "trswitch.toml"
PENDING = ROOT / "signoff" / "pending"
RUN = ROOT / "build" / "signoff" / "trswitch"
MODEL = ROOT / "build" / "model"
SWEEP = ROOT / "build" / "sweep"
TOUCHSTONE = ROOT / "build" / "touchstone"
DOC = ROOT / "doc"
README = ROOT / "README.md"
HARNESS = ROOT / "benches" / "harness.sp"
DECK = "benches/sweep.sp"

FREQUENCY = 2.4e9
Z0 = 50.0
PORTS = ("ant", "tx", "rx")
STATES = ("tx", "rx", "isolation")
SPEEDS = {"0": "normal", "1": "fast"}
WORKERS = 2

# the sweep and the sign-off run simulate the same netlists, so their 2.4 GHz figures must agree
AGREEMENT_DB = 0.02

# about 600 x 400 px
FIGURE_SIZE = (6, 4)
DPI = 100

MODEL_TABLES = {
    "fit": ("corner", "nf_transistor_db", "nf_model_db", "nf_error_db", "iip3_dbm", "p1db_dbm"),
    "compression": ("corner", "speed", "pin_dbm", "pout_dbm", "gain_db"),
    "two_tone": ("corner", "frequency_ghz", "iip3_dbm"),
    "two_tone_arms": ("corner", "frequency_ghz", "arms_iip3_dbm", "model_iip3_dbm", "error_db"),
}
IIP3_ROW = "model_iip3_agreement"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# benches that do not simulate the macro's netlist
OTHER_SOURCES = {"model": "Verilog-A model", "logic": "logic bench in Icarus", "flow": "stock OpenROAD flow"}
ARM_NAMES = {"atx": "TX series arm", "arx": "RX series arm", "ash": "RX shunt arm"}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    limit: float
    sense: str
    unit: str = ""
    about: str = ""
    corners: list = None
    reason: str = ""
    stretch: bool = False
    samples: int = 0
    locked: bool = True

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Figure:
    corner: str
    value: float
    where: str
    speed: str = None
    sample: int = None


@dataclass
class Configuration:
    rows: list
    corners: list
    benches: dict
    extracted: dict = field(default_factory=dict)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"no row {name} in {CONFIG.name}")


# inputs

def configuration(path=CONFIG):
    """The rows, corners, benches and extracted cells of the macro's configuration and its included limits."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    project = tomllib.loads(path.read_text())
    included = project.get("include", [])
    included = [included] if isinstance(included, str) else included
    locked = [tomllib.loads((ROOT / name).read_text()) for name in included]

    rows, corners = [], []
    for document, is_locked in [*((entry, True) for entry in locked), (project, False)]:
        corners += document.get("corner", [])
        for entry in document.get("spec", []):
            senses = [sense for sense in ("max", "min") if sense in entry]
            if len(senses) != 1:
                raise DatasheetError(f"row {entry.get('name')}: exactly one of max and min is needed")
            rows.append(Row(name=entry["name"], figure=entry["figure"], limit=float(entry[senses[0]]), sense=senses[0],
                            unit=entry.get("unit", ""), about=entry.get("about", ""), corners=entry.get("corners"),
                            reason=entry.get("reason", ""), stretch=bool(entry.get("stretch", False)),
                            samples=int(entry.get("samples", 0)), locked=is_locked))
    benches = {entry["name"]: entry for entry in project.get("bench", [])}
    extracted = {entry["name"]: entry["extracted"] for entry in project.get("cell", []) if "extracted" in entry}
    return Configuration(rows=rows, corners=corners, benches=benches, extracted=extracted)


def parse_where(text, corners):
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"'{text}' does not name a corner of the configuration")
    corner, rest = words[0], words[1:]
    if not rest:
        return corner, None, None
    if len(rest) == 1 and re.fullmatch(r"speed=[01]", rest[0]):
        return corner, rest[0][-1], None
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        return corner, None, int(rest[1])
    raise DatasheetError(f"'{text}' is neither a corner, a corner and a speed, nor a corner and a sample")


def read_values(path, config):
    """Every figure of the sign-off run, by row."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/trswitch.toml first")
    names = {row.name for row in config.rows}
    corners = {entry["name"] for entry in config.corners}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header must be {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, expected {len(VALUE_COLUMNS)}")
        name, where, text, unit, _ = line
        if name not in names:
            raise DatasheetError(f"{path}, line {number}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {text!r} is not finite")
        try:
            corner, speed, sample = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from None
        row = config.row(name)
        if unit != row.unit:
            raise DatasheetError(f"{path}, line {number}: unit {unit!r} against {row.unit!r} in the configuration")
        values.setdefault(name, []).append(Figure(corner, value, where, speed, sample))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def read_pending(path=PENDING):
    """Reasons of the open rows (trswitch:spec:NAME) and of the project's other open items."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    rows, others = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not found:
            raise DatasheetError(f"{path}, line {number}: a key and a reason are needed")
        key, reason = found.groups()
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
        else:
            others[key] = reason.strip()
    return rows, others


def read_report(folder=RUN):
    path = Path(folder) / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/trswitch.toml first")
    try:
        report = json.loads(path.read_text())
        day = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()
        return {"version": report["version"], "verdict": report["verdict"], "inputs": dict(report["inputs"]), "day": day}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


def stale_inputs(report):
    """Committed sources whose content differs from what the run recorded; build/ is regenerated."""
    stale = []
    for name, digest in report["inputs"].items():
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def read_table(path, columns):
    """A model table as a list of dicts with numbers, or None when it has not been written."""
    path = Path(path)
    if not path.exists():
        return None
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != tuple(columns):
        raise DatasheetError(f"{path}: the header must be {','.join(columns)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no data rows")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, expected {len(columns)}")
        entry = {"corner": line[0]}
        for name, text in zip(columns[1:], line[1:]):
            try:
                entry[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: {name} {text!r} is not a number") from None
            if not math.isfinite(entry[name]):
                raise DatasheetError(f"{path}, line {number}: {name} is not finite")
        table.append(entry)
    return table


def printed(path, name):
    """A figure that a bench printed into a log as name = number, or None."""
    path = Path(path)
    if not path.exists():
        return None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if len(found) > 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times")
    return float(found[0]) if found else None


def run_folder(bench, where, folder=RUN):
    return Path(folder) / "spec" / bench / where.replace(" ", "_").replace("=", "_")


# figures

def worst(row, figures):
    """The figure that decides the row: the largest for a max limit, the smallest for a min limit."""
    if not figures:
        raise DatasheetError(f"row {row.name}: no figures")
    pick = max if row.sense == "max" else min
    return pick(figures, key=lambda figure: figure.value)


def best(row, figures):
    pick = min if row.sense == "max" else max
    return pick(figures, key=lambda figure: figure.value)


def meets(row, value):
    return value <= row.limit if row.sense == "max" else value >= row.limit


def number(value, limit=None):
    """Three significant digits, more where rounding would land on the limit."""
    if value == 0:
        return "0"
    for digits in range(3, 8):
        text = f"{value:#.{digits}g}".rstrip(".")
        if "e" in text:
            text = f"{value:.{digits}g}"
        if limit is None or float(text) != limit or value == limit:
            return text
    return text


def volts(value):
    text = f"{value:g}"
    return text if "." in text or "e" in text else f"{text}.0"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    return f"{'at most' if row.sense == 'max' else 'at least'} {row.limit:g}{unit}"


def with_unit(row, value):
    return f"{number(value, row.limit)}{f' {row.unit}' if row.unit else ''}"


def place(row, figure, figures):
    """Where the worst figure occurs, with both speeds named when they read the same."""
    if figure.sample is not None:
        return f"{figure.corner}, sample {figure.sample} of {len(figures)}"
    speeds = {entry.speed for entry in figures}
    if figure.speed is None or len(speeds) == 1:
        only = {entry.corner for entry in figures} == {figure.corner}
        return f"{figure.corner} only" if only else figure.corner
    same = [entry for entry in figures if entry.corner == figure.corner
            and number(entry.value, row.limit) == number(figure.value, row.limit)]
    if len(same) == len(speeds):
        return f"{figure.corner}, both speeds"
    return f"{figure.corner}, {SPEEDS[figure.speed]}"


def source(row, config):
    """What simulated the row's bench, from the configuration."""
    bench = config.benches.get(row.bench)
    if bench is None:
        return f"{OTHER_SOURCES.get(row.bench, 'bench')}, `{row.bench}` not built"
    if "deck" in bench:
        return f"{'extracted arms' if config.extracted else 'schematic'}, `{row.bench}`"
    return f"{OTHER_SOURCES.get(row.bench, 'command bench')}, `{row.bench}`"


def summary(row, figures, pending, config):
    """One line of the performance table."""
    line = {"row": row.name, "limit": limit_text(row), "source": source(row, config)}
    if not figures:
        fallback = "a stretch row, which gates nothing" if row.stretch else "not listed in signoff/pending"
        line.update(typical="not run", worst="not run", where="", status="not run" + (" (stretch)" if row.stretch else ""),
                    reason=pending.get(row.name, fallback))
        return line
    decisive = worst(row, figures)
    typical = [entry for entry in figures if entry.corner == "typical"]
    line["typical"] = with_unit(row, worst(row, typical).value) if typical else "not run at typical"
    line["worst"] = with_unit(row, decisive.value)
    line["where"] = place(row, decisive, figures)
    met = meets(row, decisive.value)
    line["status"] = ("met" if met else "unmet") + (" (stretch)" if row.stretch else "")
    missed = "a stretch row, which signoff prints and which gates nothing" if row.stretch else "not listed in signoff/pending"
    line["reason"] = "" if met else pending.get(row.name, missed)
    line["best"] = f"{with_unit(row, best(row, figures).value)} at {place(row, best(row, figures), figures)}"
    return line


# ac sweep

def sweep(corner, folder):
    """One run of the sweep deck at speed 0, returning its nine plots."""
    where = sim.corner(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.raw").unlink(missing_ok=True)
    sim.run(ROOT / DECK, where, {"speed": 0}, folder, quiet=True)
    return raw.read(folder / "sweep.raw")


def networks(plots):
    """The 3-port network of each state, ports ANT, TX and RX."""
    if len(plots) != 3 * len(STATES) or any(not plot.name.startswith("AC Analysis") for plot in plots):
        raise DatasheetError(f"the sweep wrote {len(plots)} plots, expected {3 * len(STATES)} AC plots")
    result = {}
    for index, state in enumerate(STATES):
        excitations = plots[3 * index:3 * index + 3]
        voltages = [[plot[f"v({port})"] for port in PORTS] for plot in excitations]
        currents = [[(plot[f"v({port}_source)"] - plot[f"v({port})"]) / Z0 for port in PORTS] for plot in excitations]
        result[state] = network(excitations[0]["frequency"].real, voltages, currents, Z0, name=state)
    return result


def at(values, frequency, grid):
    match = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-9, atol=0))
    if not match.size:
        raise DatasheetError(f"the sweep has no point at {frequency:g} Hz")
    return values[match[0]]


def loss_db(states, state, out, into):
    net = states[state]
    s = at(net.s[:, PORTS.index(out), PORTS.index(into)], FREQUENCY, net.f)
    return -20 * math.log10(abs(s))


def sweep_figures(states):
    """The sign-off's sparams figures, from the sweep at 2.4 GHz."""
    return {"tx_insertion_loss": loss_db(states, "tx", "ant", "tx"),
            "tx_isolation": loss_db(states, "tx", "rx", "ant"),
            "ant_return_loss": min(loss_db(states, "tx", "ant", "ant"), loss_db(states, "rx", "ant", "ant"))}


def agreement(corner, states, values):
    """The sweep must read the sign-off run's figures at 2.4 GHz, or one of them is stale."""
    for name, value in sweep_figures(states).items():
        found = [entry.value for entry in values.get(name, []) if entry.corner == corner and entry.speed == "0"]
        if not found:
            raise DatasheetError(f"the sign-off run has no {name} at {corner}, normal speed, to check the sweep against")
        if abs(found[0] - value) > AGREEMENT_DB:
            raise DatasheetError(f"the sweep reads {name} {value:.3f} dB at {corner} against {found[0]:.3f} dB in the "
                                 f"sign-off run: the extracted arms or the run are stale")


def write_touchstone(net, folder, name):
    """A 3-port Touchstone file of net, written through scikit-rf."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(filename=name, dir=str(folder), skrf_comment=False)
    path = folder / f"{name}.s{net.nports}p"
    if not path.exists():
        raise DatasheetError(f"scikit-rf wrote no {path}")
    return path


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


TRACES = {
    "tx": [("ant", "tx", "TX to ANT"), ("rx", "ant", "ANT to RX"), ("ant", "ant", "ANT match"), ("tx", "tx", "TX match")],
    "rx": [("rx", "ant", "ANT to RX"), ("tx", "ant", "ANT to TX"), ("ant", "ant", "ANT match"), ("rx", "rx", "RX match")],
    "isolation": [("rx", "ant", "ANT to RX"), ("tx", "ant", "ANT to TX"), ("ant", "ant", "ANT match")],
}


def plot_sparams(states, name):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(STATES), figsize=FIGURE_SIZE, sharey=True)
    for axis, state in zip(axes, STATES):
        net = states[state]
        for out, into, label in TRACES[state]:
            s = net.s[:, PORTS.index(out), PORTS.index(into)]
            axis.plot(net.f / 1e9, 20 * np.log10(np.abs(s)), label=label)
        axis.axvline(FREQUENCY / 1e9, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{state.upper() if state != 'isolation' else 'isolation'} state")
        axis.set_xlabel("frequency (GHz)")
        axis.legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("|S| (dB)")
    axes[0].set_ylim(-60, 0)
    save(plt, figure, name)


def envelopes(folder):
    """Envelope in dB against its settled value, by time after each mode edge, from one switching run."""
    from .measure.error import MeasureError
    from .post.switching import held_changes, samples
    data = raw.read(Path(folder) / "switching.raw")[-1]
    time = data["time"]
    try:
        changes = {name: change for name, *change in held_changes(data)}
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    result = {}
    for label, name in (("RX to TX", "rxtx_held"), ("TX to RX", "txrx_held")):
        edge, stop, gate, output = changes[name]
        times, values = samples(time, data[gate], data[output], edge - 10e-9, stop)
        result[label] = ((times - edge) * 1e9, values - values[-1])
    return result


def plot_switching(runs, name):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for speed, traces in runs.items():
        for axis, (label, (times, levels)) in zip(axes, traces.items()):
            keep = times > 0
            axis.plot(times[keep], levels[keep], marker=".", markersize=2, label=f"{speed} speed")
            axis.set_title(label)
    for axis in axes:
        axis.axhspan(-1, 1, color="grey", alpha=0.15)
        axis.set_xscale("log")
        axis.set_xlim(1, 2000)
        axis.set_xlabel("time after the MODE edge (ns)")
        axis.legend(fontsize=7)
    axes[0].set_ylim(-30, 3)
    axes[0].set_ylabel("envelope against its settled value (dB)")
    save(plt, figure, name)


def groups(table, keys):
    result = {}
    for entry in table:
        result.setdefault(tuple(entry[key] for key in keys), []).append(entry)
    return result


# document

def cell(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return "\n".join(out)


def readme_parts(path=README):
    text = Path(path).read_text()
    diagram = re.search(r"^```\n(.*?)^```$", text, re.M | re.S)
    ports = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.M | re.S)
    if not diagram or not ports:
        raise DatasheetError(f"{path}: no block diagram or no Ports section")
    return diagram[1].rstrip("\n"), ports[1].strip()


def coil():
    text = HARNESS.read_text()
    found = re.search(r"^\.param lcoil=([0-9.]+)n\s*$", text, re.M)
    quality = re.search(r"^\.param rcoil=\{2\*3\.14159265\*2\.4g\*lcoil/([0-9.]+)\}\s*$", text, re.M)
    if not found or not quality:
        raise DatasheetError(f"{HARNESS}: no lcoil in nH or no rcoil for a Q")
    return float(found[1]), float(quality[1])


def operating(config):
    corners = config.corners
    typical = next((entry for entry in corners if entry["name"] == "typical"), None)
    if typical is None:
        raise DatasheetError("the configuration has no typical corner")
    lines = []
    for label, pick, unit, text in (("VDD", lambda entry: entry["vdd"], "V", volts),
                                    ("VDDL", lambda entry: entry["params"]["vddl"], "V", volts),
                                    ("temperature", lambda entry: entry["temp"], "C", lambda value: f"{value:g}")):
        values = [pick(entry) for entry in corners]
        lines.append((label, text(min(values)), text(pick(typical)), text(max(values)), unit))
    return lines


def corner_lines(config):
    lines = []
    for entry in config.corners:
        passives = entry.get("res", "typ")
        lines.append((entry["name"], entry["process"], passives, f"{volts(entry['vdd'])} V",
                      f"{volts(entry['params']['vddl'])} V", f"{entry['temp']:g} C"))
    return lines


def speed_of(where):
    return SPEEDS[where[-1]] if "speed=" in where else ""


def lowest_node(bench, folder=RUN):
    """The lowest min_node_v that a bench's runs printed, by run folder, or None where none was printed."""
    found = {}
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return found
    for run in sorted(base.iterdir()):
        value = printed(run / "post.log", "min_node_v")
        if value is not None:
            found[run.name] = value
    return found


def folder_label(name):
    corner, _, speed = name.rpartition("_speed_")
    return f"{corner}, {SPEEDS[speed]} speed" if corner else name


def gate_stress(config, values, folder=RUN):
    """The device behind the worst stress_gate figure: its gate voltage, own VDS and the corner's VDD."""
    row = config.row("stress_gate")
    figures = values.get(row.name)
    if not figures:
        return None
    decisive = worst(row, figures)
    log = run_folder(row.bench, decisive.where, folder) / "post.log"
    if not log.exists():
        return None
    vdd = next(entry["vdd"] for entry in config.corners if entry["name"] == decisive.corner)
    text = log.read_text()
    devices = re.findall(r"^\s*(a\w\w)_m(\d)_vds_v\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    choice = None
    for arm, index, vds in devices:
        vds = float(vds)
        gate = printed(log, f"{arm}_m{index}_vg_v")
        if gate is None or vds < 0.1:
            continue
        ratio = gate / (vdd + vds)
        if choice is None or ratio > choice["ratio"]:
            choice = {"arm": arm, "index": int(index), "vds": vds, "gate": gate, "ratio": ratio}
    if choice is None or abs(choice["ratio"] - decisive.value) > 1e-3:
        raise DatasheetError(f"{log}: no device gives the stress_gate figure {decisive.value}")
    return dict(choice, vdd=vdd, where=decisive.where, corner=decisive.corner, value=decisive.value)


def conflicts(config, values, folder=RUN):
    """The specification conflicts, with figures from the run's logs where they were printed."""
    paragraphs = []
    p1db_nodes = lowest_node("p1db", folder)
    if p1db_nodes:
        name = min(p1db_nodes, key=p1db_nodes.get)
        lowest = p1db_nodes[name]
        typical = p1db_nodes.get("typical_speed_0")
        typical_text = f"{typical:+.2f} V at typical and " if typical is not None else ""
        if lowest < 0:
            effect = (f"so the junctions of the on arm are forward-biased by up to {-lowest:.2f} V, and the "
                      "specified bias cannot keep them reverse-biased at 15 dBm and the lowest supply.")
        else:
            effect = "so in this run the on arm's nodes stay above ground up to 15 dBm."
        power = printed(Path(folder) / "spec" / "p1db" / name / "post.log", "node_power_dbm")
        power_text = f" (its steps up to {power:g} dBm)" if power is not None and power > 15.05 else ""
        paragraphs.append(
            "The specification puts the nMOS bodies on the grounded substrate and lets no RF node swing below "
            "ground, with the on arm's channel at VDD/2. "
            f"The lowest arm node of the P1dB bench up to 15 dBm (min_node_v) is {typical_text}"
            f"{lowest:+.2f} V at {folder_label(name).split(',')[0]}{power_text}, {effect}")
    else:
        paragraphs.append("The P1dB bench printed no lowest node voltage (min_node_v) in the last run, so the "
                          "on arm's swing below ground at 15 dBm and 3.0 V is not stated here.")

    stress_nodes = lowest_node("stress", folder)
    if stress_nodes:
        name = min(stress_nodes, key=stress_nodes.get)
        paragraphs.append(
            "Across an RX-to-TX change with 15 dBm available at TX, the lowest arm node of the stress bench reads "
            f"{stress_nodes[name]:+.2f} V at {folder_label(name)}"
            + (", so the transmit power should follow the switching time." if stress_nodes[name] < 0 else "."))

    card = config.row("stress_vds").limit
    vdd_max = max(entry["vdd"] for entry in config.corners)
    gate = gate_stress(config, values, folder)
    text = (f"The specified off-arm bias holds the gates at 0 V and the channel at VDD, which is already above the "
            f"kit model card's {volts(card)} V for any VDD above {volts(card)} V (up to {volts(vdd_max)} V in the "
            "operating range).")
    if gate:
        text += (f" The off device's gate is accumulated to the grounded substrate and follows only part of its "
                 f"channel's RF, so M{gate['index']} of the {ARM_NAMES.get(gate['arm'], gate['arm'])} sees "
                 f"{gate['gate']:.2f} V from gate to channel at {gate['corner']}, {speed_of(gate['where'])} speed "
                 f"(VDD + {gate['gate'] - gate['vdd']:.2f} V), against VDD plus its own {gate['vds']:.2f} V of VDS. "
                 f"The stress_gate row reads {number(gate['value'])} against {volts(config.row('stress_gate').limit)}.")
    else:
        text += " The stress_gate row was not run, so the gate stress with RF is not stated here."
    paragraphs.append(text)
    return paragraphs


def arms_points(arms, limit):
    """The arms' two-tone points beside the model's, and whether the model's worst error is within the row."""
    worst = max(arms, key=lambda entry: abs(entry["error_db"]))
    error = abs(worst["error_db"])
    where = f"{worst['corner']}, {worst['frequency_ghz']:g} GHz"
    if error <= limit:
        verdict = (f"The model's IIP3 is within {error:.2f} dB of the arms' at every corner and centre run (worst at "
                   f"{where}), inside the {limit:g} dB of the {IIP3_ROW} row, and the arms' points are shown beside "
                   "the model's curve.")
    else:
        verdict = (f"The curve is the model's, not the switch's. Its IIP3 differs from the arms' by up to {error:.2f} "
                   f"dB (at {where}), beyond the {limit:g} dB of the {IIP3_ROW} row, so the arms' points below are "
                   "the figures to use at their centres.")
    lines = [verdict, "", markdown_table(
        ("corner", "centre", "IIP3, arms", "IIP3, model", "model less arms"),
        [(entry["corner"], f"{entry['frequency_ghz']:g} GHz", f"{entry['arms_iip3_dbm']:.1f} dBm",
          f"{entry['model_iip3_dbm']:.1f} dBm", f"{entry['error_db']:+.2f} dB") for entry in arms])]
    return lines


def p1db_gap(model, bench):
    """The model's P1dB against the P1dB bench's figures at the same corner and speed."""
    pairs = [(value - figure.value, corner, value, figure.value) for corner, speed, value in model
             for figure in bench if figure.corner == corner and figure.speed == f"{speed:g}"]
    advice = "so the Performance table's P1dB is the one to design to."
    if not pairs:
        return ("The model's compression is not checked against the transistors, and the sign-off run has no P1dB "
                f"figure at these corners to set beside it, {advice}")
    gap, corner, value, figure = max(pairs)
    if gap <= 0:
        return ("The model's compression is not checked against the transistors, and its P1dB reads at or below "
                f"the Performance table's at every corner, {advice}")
    return ("The model's compression is not checked against the transistors, and its P1dB reads above the "
            f"Performance table's by up to {gap:.1f} dB ({corner}, {value:.2f} against {figure:.2f} dBm from the "
            f"P1dB bench), {advice}")


def model_section(fit, compression, two_tone, pending, arms=None, limit=None, bench_p1db=None):
    lines = ["## Model", ""]
    if fit is None:
        reason = pending.get("model_nf_agreement", "")
        lines.append("The model has not been run (`make model` has not written build/model/fit.csv)"
                     + (f", and its rows stand open ({reason})." if reason else "."))
    else:
        lines.append("The model's fit at each corner, as `make model` wrote it into build/model/fit.csv. These "
                     "figures come from the model and its transistor reference runs, not from the sign-off run.")
        lines.append("")
        lines.append(markdown_table(
            ("corner", "NF, transistors", "NF, model", "NF error", "IIP3", "P1dB"),
            [(entry["corner"], f"{entry['nf_transistor_db']:.2f} dB", f"{entry['nf_model_db']:.2f} dB",
              f"{entry['nf_error_db']:.3f} dB", f"{entry['iip3_dbm']:.1f} dBm", f"{entry['p1db_dbm']:.1f} dBm")
             for entry in fit]))
    lines.append("")
    if compression is not None:
        lines += ["![Gain against input power from the model's compression sweep](model_compression.png)", "",
                  "Gain from TX to ANT against input power in TX mode, from the model's compression table "
                  "(build/model/compression.csv and the plot, both written by `make model`)."]
        p1 = [(corner, speed, p1db([e["pin_dbm"] for e in points], [e["gain_db"] for e in points]))
              for (corner, speed), points in groups(compression, ("corner", "speed")).items()]
        lines += ["", markdown_table(("corner", "speed", "input P1dB from the curve"),
                                     [(corner, SPEEDS[f"{speed:g}"], f"{value:.2f} dBm") for corner, speed, value in p1])]
        lines += ["", p1db_gap(p1, bench_p1db or [])]
    else:
        lines.append("The compression curve has not been run (no build/model/compression.csv).")
    lines.append("")
    if two_tone is not None:
        lines += ["![IIP3 against frequency, the model's curves and the arms' two-tone points](model_two_tone.png)", "",
                  "TX-mode IIP3 from TX to ANT against frequency. The lines are the model's two-tone runs and the "
                  "circles the extracted arms' two-tone runs with held buses at the same corner (build/model/"
                  "two_tone.csv, two_tone_arms.csv and the plot, all written by `make model`)."]
        if arms is None:
            lines += ["", "The arms' two-tone points have not been run (no build/model/two_tone_arms.csv), so the "
                          "curve is the model's alone and is not checked against the switch."]
        else:
            lines += [""] + arms_points(arms, limit)
    else:
        lines.append("The two-tone runs from 1 to 6 GHz have not been run (no build/model/two_tone.csv).")
    return lines


def document(config, values, pending, others, report, stale, fit, compression, two_tone, plots, folder=RUN,
             arms=None):
    diagram, ports = readme_parts()
    inductance, quality = coil()
    extracted = ", ".join(config.extracted) or "none"
    summaries = [summary(row, values.get(row.name, []), pending, config) for row in config.rows]

    lines = ["<!-- generated by make datasheet (python3 -m trswitch.datasheet); edit the generator, not this file -->",
             "# trswitch datasheet", "",
             "trswitch is a transmit/receive switch macro for a 2.4 GHz TDD transceiver on IHP SG13G2. It is a "
             "series-shunt SPDT at the antenna pad. A TX series arm joins TX to ANT, and an RX series arm with an RX "
             "shunt arm joins ANT to RX. Each arm stacks three sg13_hv_nmos devices with resistive gate bias and "
             "DC-biased channels, and every arm end is a cap_cmim block, so no diffusion touches the three RF ports. "
             "The bias is positive only. An on arm has its gates at VDD and its channel at VDD/2, and an off arm has "
             "its gates at 0 V and its channel at VDD. Level shifters and drivers set each arm's gate and channel "
             "buses in antiphase from the 1.2 V controls, and a class-AB follower holds VDD/2. The SPEED pin selects "
             "fast or normal switching, and the bias networks are the same at both speeds in steady state.",
             "", f"An external shunt coil of {inductance:g} nH with a Q of {quality:g} at 2.4 GHz is placed from ANT "
             "to VSS. It resonates the pad and is its only DC path to ground.",
             "", "## Block diagram", "", "```", diagram, "```",
             "", "## Pins", "", ports,
             "", "## Operating conditions", "",
             markdown_table(("quantity", "min", "typical", "max", "unit"), operating(config)),
             "", "Every figure below is judged at the four corners of the specification.", "",
             markdown_table(("corner", "MOS", "passives", "VDD", "VDDL", "temperature"), corner_lines(config)),
             "", "## Performance", ""]

    run = (f"the `signoff run signoff/trswitch.toml` of {report['day']} (signoff {report['version']}, "
           f"verdict {report['verdict']})")
    lines.append(
        f"Every figure in the table comes from {run}. The macro's benches simulate the transistors, with "
        f"{extracted} from their extracted layouts (Magic's netlists with parallel fingers joined, as "
        "signoff/trswitch.toml lists them) and every other block from its schematic, the kit's models and the "
        "external coil. The model's rows come from the model bench, and the logic's rows from the logic bench "
        "and the stock flow. Typical is the worse of both speeds and of every mismatch sample at the typical "
        "corner, and the worst figure is the largest for a maximum and the smallest for a minimum over every corner, "
        "speed and sample.")
    if stale:
        lines += ["", "The run predates the current version of " + ", ".join(f"`{name}`" for name in stale) + "."]
    else:
        lines += ["", "Every committed source that the run recorded is unchanged in this tree."]
    lines += ["", markdown_table(("row", "limit", "typical", "worst", "worst at", "status", "source"),
                                 [(item["row"], item["limit"], item["typical"], item["worst"], item["where"],
                                   item["status"], item["source"]) for item in summaries])]

    own = [row.name for row in config.rows if not row.locked]
    if own:
        lines += ["", f"The rows of the specification are followed by the project's own rows ({own[0]} to {own[-1]})."]
    lines += ["", markdown_table(("row", "definition"),
                                 [(row.name, row.about + (f" ({row.reason})" if row.reason else "")) for row in config.rows])]

    lines += ["", "## Plots", "", f"![S-parameters in the three states at typical]({plots['sparams']})", "",
              f"S-parameters from 1 to 6 GHz at typical in the TX, RX and isolation states, from an AC sweep of "
              f"the transistors ({DECK}) with {extracted} extracted and the other blocks as schematics, run by "
              "`make datasheet`. At 2.4 GHz the sweep reads the sign-off run's TX loss, TX isolation and ANT return "
              f"loss within {AGREEMENT_DB:g} dB at every corner. The same sweep at each corner is written as "
              "Touchstone files (3 ports ANT, TX and RX, 50 ohm) into build/touchstone/."]
    if plots.get("switching"):
        lines += ["", f"![Switching envelope at both speeds at typical]({plots['switching']})", "",
                  "The output envelope against its settled value after each judged MODE edge (each after a 3 us hold past the kick timer) at typical, at both speeds, "
                  "from the switching runs of the last sign-off run (extracted arms). The grey band is the 1 dB that "
                  "the switching rows allow. Past the first nanoseconds of each change the tone is sampled in short "
                  "bursts, one point per burst."]
    else:
        lines += ["", "The switching envelope is not shown, because the last sign-off run left no switching raw "
                      "file at typical."]
    lines += ["", "![The three arms, drawn from their GDS files](arms.png)", "",
              "The three arms as drawn by `make layout` (Arm layout)."]

    bench_p1db = values.get("p1db_normal", []) + values.get("p1db_fast", [])
    lines += [""] + model_section(fit, compression, two_tone, pending, arms, config.row(IIP3_ROW).limit, bench_p1db)

    open_rows = [item for item in summaries if item["status"].startswith(("unmet", "not run"))]
    lines += ["", "## Unmet and open rows", "",
              "The reasons below are those of signoff/pending. An unmet row shows its worst figure in the table "
              "above and its best figure here.", "",
              markdown_table(("row", "best figure", "reason"),
                             [(item["row"], item.get("best", "not run"), item["reason"]) for item in open_rows])]
    if others:
        lines += ["", "Other open items of the project:", "",
                  markdown_table(("item", "reason"), list(others.items()))]

    lines += ["", "## Specification conflicts", ""]
    for paragraph in conflicts(config, values, folder):
        lines += [paragraph, ""]
    lines.append("Both conflicts are recorded in the Design review (plan finding 10 and built-circuit finding 12). "
                 "No limit is eased for them.")
    return "\n".join(lines) + "\n"


def main(folder=RUN):

    try:
        config = configuration()
        values = read_values(folder / "spec" / "values.csv", config)
        pending, others = read_pending()
        report = read_report(folder)
        tables = {name: read_table(MODEL / f"{name}.csv", columns) for name, columns in MODEL_TABLES.items()}
        for cell_name, path in config.extracted.items():
            if not (ROOT / path).exists():
                raise DatasheetError(f"{path} is missing; make layout writes it")

        # ac sweeps, two at a time
        corners = [entry["name"] for entry in config.corners]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda name: sweep(name, SWEEP / name), corners))
        for name, plots in zip(corners, results):
            states = networks(plots)
            agreement(name, states, values)
            for state, net in states.items():
                write_touchstone(net, TOUCHSTONE, f"trswitch_{state}_{name}")
            if name == "typical":
                plot_sparams(states, "sparams.png")

        made = {"sparams": "sparams.png"}
        runs = {SPEEDS[speed]: run_folder("switching", f"typical speed={speed}", folder) for speed in SPEEDS}
        if all((path / "switching.raw").exists() for path in runs.values()):
            plot_switching({speed: envelopes(path) for speed, path in runs.items()}, "switching.png")
            made["switching"] = "switching.png"

        text = document(config, values, pending, others, report, stale_inputs(report), tables["fit"],
                        tables["compression"], tables["two_tone"], made, folder, tables["two_tone_arms"])
    except (DatasheetError, sim.SimError, raw.RawError, MeasureError, OSError) as error:
        sys.exit(f"error: datasheet: {error}")
    (DOC / "datasheet.md").write_text(text)
    print(f"wrote {DOC / 'datasheet.md'}")


if __name__ == "__main__":
    main()
