"""Where the loss goes, from copies of the macro with one contributor made ideal at a time, and a sizing search on such copies."""

import argparse
import copy
import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import raw, sim
from .measure import network
from .measure.error import MeasureError

ROOT = sim.ROOT
DOC = ROOT / "doc" / "sizing.md"
HEADING = "## Loss breakdown"
CORNERS = ("slow_hot", "typical")
FREQUENCY = 2.4e9
Z0 = 50.0
T0 = 290.0
WORKERS = 2

ARMS = {"tx": "trsw_arm_tx", "rx": "trsw_arm_rx", "sh": "trsw_arm_sh"}
INSTANCES = {"tx": "xatx", "rx": "xarx", "sh": "xash"}
PORTS = ("ant", "tx", "rx")
NODES = ("n0", "n1", "n2", "n3", "g1", "g2", "g3")
STACK = {frozenset(("n0", "n1")), frozenset(("n1", "n2")), frozenset(("n2", "n3"))}

# ideal stand-ins
SHORT_OHM = "1m"
OPEN_OHM = "100meg"
BLOCK = "1u"
COIL_OHM = "1u"
JUNCTION = "as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12"

# a copy whose operating point moves further than this is not the same circuit
OP_TOLERANCE_V = 0.02

# the sparams bench and the port run must agree on every figure both make
AGREEMENT_DB = 0.01

# cap_cmim at typical, and the compensation of a 1 mm arm
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18
COMPENSATION_UM = {"xcc1": 32.9, "xcc2": 19.2}


class BreakdownError(RuntimeError):
    pass


def substitute(text, pattern, replacement, where, count=None):
    """re.subn over lines that must match, count times when count is given."""
    new, found = re.subn(pattern, replacement, text, flags=re.M)
    if found == 0 or (count is not None and found != count):
        raise BreakdownError(f"{where}: {found} lines match {pattern!r}, expected {count or 'at least one'}")
    return new


class Netlist:
    """The arms, the analog core and the bench harness as text, edited on a copy."""

    def __init__(self, extracted=False):
        # extracted: the arms as drawn, from make layout; otherwise their schematics
        paths = {arm: ROOT / "build" / "merged" / f"{cell}.spice" if extracted else ROOT / "spice" / f"{cell}.sp"
                 for arm, cell in ARMS.items()}
        for path in paths.values():
            if not path.exists():
                raise BreakdownError(f"{path} is missing; make layout writes it")
        self.arms = {arm: path.read_text() for arm, path in paths.items()}
        self.core = (ROOT / "spice" / "trsw_core.sp").read_text()
        self.harness = (ROOT / "benches" / "harness.sp").read_text()

    def edited(self, edits):
        result = copy.deepcopy(self)
        for edit in edits:
            edit(result)
        return result

    def arm(self, arm, pattern, replacement, count=None):
        self.arms[arm] = substitute(self.arms[arm], pattern, replacement, ARMS[arm], count)

    def write(self, folder):
        # The runner includes the project's own arms ahead of the deck, and ngspice keeps the first of
        # two definitions, so the copies of the arms are renamed.
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        (folder / "benches").mkdir(parents=True, exist_ok=True)
        core = self.core
        for arm, cell in ARMS.items():
            text = substitute(self.arms[arm], rf"^\.subckt {cell}\b", f".subckt {cell}_copy", cell, 1)
            (folder / "spice" / f"{cell}.sp").write_text(text)
            core = substitute(core, rf"\b{cell}$", f"{cell}_copy", "trsw_core", 1)
        includes = "".join(f".include {folder / 'spice' / cell}.sp\n" for cell in ARMS.values())
        (folder / "spice" / "trsw_core.sp").write_text(includes + core)
        (folder / "benches" / "harness.sp").write_text(self.harness)


# instance names differ between schematic and extracted arms, so devices are found by model and nets
def device_pattern():
    return r"^([xX]\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_nmos\b(.*)$"


# ideal contributors

def lossless_coil(netlist):
    netlist.harness = substitute(netlist.harness, r"^\.param rcoil=.*$", f".param rcoil={COIL_OHM}", "harness", 1)


def short_channel(arm):
    def edit(netlist):
        pairs = set()

        def bridge(found):
            pairs.add(frozenset((found[2], found[4])))
            return f"{found[0]}\nr{found[1]}_short {found[2]} {found[4]} {SHORT_OHM} noisy=0"
        netlist.arm(arm, device_pattern(), bridge)
        if pairs != STACK:
            raise BreakdownError(f"{ARMS[arm]}: devices bridge {sorted(map(sorted, pairs))}, not the three stack positions")
    return edit


def no_junctions(netlist):
    for arm in ARMS:
        netlist.arm(arm, device_pattern(),
                    lambda found: re.sub(r"\s(as|ad|ps|pd)=\S+", "", found[0]) + f" {JUNCTION}")


def no_wiring(netlist):
    # the extraction names its wiring capacitors cw
    for arm in ARMS:
        netlist.arm(arm, r"^Cw\d+\s.*\n", "")


def disconnect(arm):
    # the pin that faces the shared node: ant for the series arms, rx for the shunt
    position = {"tx": 2, "rx": 1, "sh": 1}[arm]

    def edit(netlist):
        def rewire(found):
            words = found[0].split()
            words[position] = f"open_{arm}"
            return " ".join(words) + f"\nropen_{arm} open_{arm} vss {OPEN_OHM} noisy=0"
        netlist.core = substitute(netlist.core, rf"^{INSTANCES[arm]}\s.*$", rewire, "trsw_core", 1)
    return edit


def ideal_blocks(netlist):
    for arm in ARMS:
        netlist.arm(arm, r"^([xX]\w*)\s+(a\s+n0|n0\s+a|n3\s+b|b\s+n3)\s+cap_cmim\b.*$", rf"c\1 \2 {BLOCK}", 4)


def ideal_bias(netlist):
    for arm in ARMS:
        netlist.arm(arm, r"^[xX](\w*)\s+(\S+)\s+(\S+)\s+\S+\s+(rhigh|rppd)\b.*$", rf"r\1 \2 \3 {OPEN_OHM} noisy=0")
        netlist.arm(arm, r"^[xX]\w*\s.*\bsg13_hv_pmos\b.*\n", "")


def on_arm_and_coil(mode):
    off = ("rx",) if mode == "tx" else ("tx", "sh")
    return [ideal_blocks, ideal_bias, no_wiring, *[disconnect(arm) for arm in off]]


# copies: one edit list for both modes, or one for each
VARIANTS = [
    ("macro", "macro", []),
    ("coil", "lossless coil", [lossless_coil]),
    ("channel", "on arm's channel shorted", {"tx": [short_channel("tx")], "rx": [short_channel("rx")]}),
    ("junctions", "no junctions", [no_junctions]),
    ("off", "off arms open", {"tx": [disconnect("rx")], "rx": [disconnect("tx"), disconnect("sh")]}),
    ("blocks", "ideal blocks", [ideal_blocks]),
    ("bias", "ideal bias", [ideal_bias]),
    ("wiring", "no wiring capacitance", [no_wiring]),
    ("bound", "on arm and coil alone", {"tx": on_arm_and_coil("tx"), "rx": on_arm_and_coil("rx")}),
]


# sizing edits

def cmim_side_um(farad):
    """Side of a square cap_cmim of this value at typical."""
    perimeter = 4 * CMIM_EDGE_F_UM
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * CMIM_AREA_F_UM2 * farad)) / (2 * CMIM_AREA_F_UM2)


def width(arm, micron):
    count = round(micron / 20)
    if abs(count * 20 - micron) > 1e-6:
        raise BreakdownError(f"{arm} arm width {micron} um is not a whole number of 20 um devices")

    def edit(netlist):
        netlist.arm(arm, r"^(xm\d\s.*sg13_hv_nmos\b.*\bm=)\d+", rf"\g<1>{count}", 3)
        if re.search(r"^xcc1\s", netlist.arms[arm], re.M):
            compensation(arm, micron)(netlist)
    return edit


def compensation(arm, micron):
    """Compensation caps across the port-side and middle devices, scaled with the arm width."""
    def edit(netlist):
        sides = {name: side * math.sqrt(micron / 1000) for name, side in COMPENSATION_UM.items()}
        if re.search(r"^xcc1\s", netlist.arms[arm], re.M):
            for name, side in sides.items():
                netlist.arm(arm, rf"^({name}\s+\S+\s+\S+\s+cap_cmim)\s.*$", rf"\1 w={side:.1f}u l={side:.1f}u", 1)
        else:
            lines = f"xcc1 n0 n1 cap_cmim w={sides['xcc1']:.1f}u l={sides['xcc1']:.1f}u\n" \
                    f"xcc2 n1 n2 cap_cmim w={sides['xcc2']:.1f}u l={sides['xcc2']:.1f}u"
            netlist.arm(arm, r"^(xm3\s.*)$", lambda found: f"{found[0]}\n{lines}", 1)
    return edit


def blocks(arm, end, picofarad):
    """One DC block, at the port end or the antenna end of a series arm, as its two equal caps."""
    instance = {("tx", "port"): "xca", ("tx", "ant"): "xcb", ("rx", "ant"): "xca", ("rx", "port"): "xcb"}[(arm, end)]
    side = cmim_side_um(picofarad * 1e-12 / 2)

    def edit(netlist):
        netlist.arm(arm, rf"^({instance}[12]\s+\S+\s+\S+\s+cap_cmim)\s.*$", rf"\1 w={side:.1f}u l={side:.1f}u", 2)
    return edit


def coil(nanohenry):
    def edit(netlist):
        netlist.harness = substitute(netlist.harness, r"^\.param lcoil=.*$", f".param lcoil={nanohenry:g}n", "harness", 1)
    return edit


# runs

def deck(name, folder):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = substitute(text, r"^\.include spice/trsw_core\.sp$", f".include {folder / 'spice' / 'trsw_core.sp'}", name, 1)
    return substitute(text, r"^\.include benches/harness\.sp$", f".include {folder / 'benches' / 'harness.sp'}", name, 1)


def ports_deck(folder):
    """The sparams set-up, with each port driven in turn in both modes and every wave written."""
    text = deck("sparams", folder)
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise BreakdownError("sparams: no .control section")
    waves = " ".join(f"v({port}) v({port}_source)" for port in PORTS)
    nodes = " ".join(f"v(xdut.xcore.{instance}.{node})" for instance in INSTANCES.values() for node in NODES)
    lines = [".control", "set appendwrite"]
    for mode in ("tx", "rx"):
        if mode == "rx":
            lines.append("alter vmode_source dc = 0")
        lines += ["op", f"write ports.raw {nodes} v(xdut.xcore.vhalf)"]
        for port in PORTS:
            lines += [f"alter v{port} ac = 2", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write ports.raw {waves}",
                      f"alter v{port} ac = 0"]
    return head + "\n" + "\n".join(lines) + "\n.endc\n.end\n"


POSTS = {"function": "python3 -m trswitch.post function"}


def simulate(job):
    """One bench on one copy at one corner and speed, in a folder of its own."""
    netlist, where, folder, bench, *speed = job
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write(folder)
    (folder / "ports.raw").unlink(missing_ok=True)
    (folder / f"{bench}.sp").write_text(ports_deck(folder) if bench == "ports" else deck(bench, folder))
    log = sim.run(folder / f"{bench}.sp", where, params={"speed": speed[0] if speed else 0}, folder=folder,
                  post=POSTS.get(bench), quiet=True)
    if bench == "ports":
        return raw.read(folder / "ports.raw")
    return dict((name, float(value)) for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(simulate, jobs))


def port_results(plots):
    """S-matrix at 2.4 GHz and operating point of each mode from the port run."""
    names = [plot.name for plot in plots]
    expected = (["Operating Point"] + ["AC Analysis"] * 3) * 2
    if [name.split()[0] for name in names] != [name.split()[0] for name in expected]:
        raise BreakdownError(f"port run wrote plots {names}, expected {expected}")
    results = {}
    for index, mode in enumerate(("tx", "rx")):
        point, *excitations = plots[4 * index:4 * index + 4]
        voltages = [[plot[f"v({port})"] for port in PORTS] for plot in excitations]
        currents = [[(plot[f"v({port}_source)"] - plot[f"v({port})"]) / Z0 for port in PORTS] for plot in excitations]
        s = network(excitations[0]["frequency"].real, voltages, currents, Z0).s[0]
        operating = {name: float(np.real(values[0])) for name, values in point.vectors.items()}
        results[mode] = (s, operating)
    return results


def loss_db(value):
    return -20 * math.log10(abs(value))


def mismatch_db(reflection):
    """Loss from reflection alone at a port, 10 log10(1 - |S|^2) as a positive number."""
    share = 1 - abs(reflection) ** 2
    if share <= 0:
        raise BreakdownError(f"|S| = {abs(reflection):.4f} reflects all the power")
    return -10 * math.log10(share)


def path(s, source, load, temp_c):
    """Transducer loss, mismatch at each end and the loss and noise figure of the available gain."""
    transducer = loss_db(s[load, source])
    at_source = mismatch_db(s[source, source])
    at_load = mismatch_db(s[load, load])
    available = transducer - at_load
    figure = 10 * math.log10(1 + (10 ** (available / 10) - 1) * (temp_c + 273.15) / T0)
    return {"transducer": transducer, "source": at_source, "load": at_load, "dissipated": transducer - at_source,
            "available": available, "figure": figure}


ANT, TX, RX = range(3)


def figures(sparams, ports, noise, temp_c):
    """The figures of one copy: tx ones from its tx-mode runs, rx ones from its rx-mode runs."""
    s_tx, s_rx = ports["tx"][0], ports["rx"][0]
    values = {"tx_il_db": loss_db(s_tx[ANT, TX]), "tx_iso_db": loss_db(s_tx[RX, ANT]), "tx_rl_db": loss_db(s_tx[TX, TX]),
              "ant_rl_tx_db": loss_db(s_tx[ANT, ANT]), "rx_il_db": loss_db(s_rx[RX, ANT]), "rx_rl_db": loss_db(s_rx[RX, RX]),
              "ant_rl_rx_db": loss_db(s_rx[ANT, ANT])}
    bench = {"tx_il_db": "tx_il_db", "tx_iso_db": "tx_iso_db", "tx_rl_db": "tx_tx_rl_db", "ant_rl_tx_db": "ant_rl_tx_db",
             "rx_il_db": "rx_il_db", "ant_rl_rx_db": "ant_rl_rx_db"}
    for mine, theirs in bench.items():
        if theirs not in sparams:
            raise BreakdownError(f"sparams printed no {theirs}")
        if abs(sparams[theirs] - values[mine]) > AGREEMENT_DB:
            raise BreakdownError(f"{theirs}: sparams {sparams[theirs]:.4f} dB, port run {values[mine]:.4f} dB")
    if noise is not None:
        if "rx_nf_db" not in noise:
            raise BreakdownError("noise printed no rx_nf_db")
        values["rx_nf_db"] = noise["rx_nf_db"]
    values["tx_path"] = path(s_tx, TX, ANT, temp_c)
    values["rx_path"] = path(s_rx, ANT, RX, temp_c)
    return values


def operating_drift(reference, ports):
    """Largest move of any arm node or VHALF from the reference operating point, both modes."""
    drift = 0.0
    for mode in ("tx", "rx"):
        base, point = reference[mode][1], ports[mode][1]
        if set(base) != set(point):
            raise BreakdownError(f"operating points name different nodes in {mode} mode")
        drift = max(drift, *(abs(point[name] - base[name]) for name in base))
    return drift


def copies(netlist, variants):
    """(key, mode) to the netlist copy that serves it; a copy shared by both modes appears once as 'both'."""
    result = {}
    for key, _, edits in variants:
        if isinstance(edits, dict):
            for mode, listed in edits.items():
                result[(key, mode)] = netlist.edited(listed)
        else:
            result[(key, "both")] = netlist.edited(edits)
    return result


def measure_copies(built, names, folder):
    """sparams, noise and the port run of every copy at every corner named; noise only where rx figures come from."""
    jobs, index = [], []
    for name in names:
        where = sim.corner(name)
        for (key, mode), netlist in built.items():
            for bench in ("sparams", "ports", "noise"):
                if bench == "noise" and mode == "tx":
                    continue
                jobs.append((netlist, where, folder / name / f"{key}_{mode}" / bench, bench))
                index.append((name, key, mode, bench))
    outputs = dict(zip(index, run_all(jobs)))
    results = {}
    for name in names:
        temp_c = sim.corner(name)["temp"]
        for (key, mode) in built:
            ports = port_results(outputs[(name, key, mode, "ports")])
            values = figures(outputs[(name, key, mode, "sparams")], ports, outputs.get((name, key, mode, "noise")), temp_c)
            results[(name, key, mode)] = (values, ports)
    return results


TX_FIGURES = ("tx_il_db", "tx_rl_db", "ant_rl_tx_db", "tx_iso_db", "tx_path")
RX_FIGURES = ("rx_il_db", "rx_nf_db", "rx_rl_db", "ant_rl_rx_db", "rx_path")


def rows(results, name, variants):
    """One merged row of figures a variant, and the drift of its copies' operating points."""
    merged = {}
    for key, _, edits in variants:
        tx_mode = "tx" if isinstance(edits, dict) else "both"
        rx_mode = "rx" if isinstance(edits, dict) else "both"
        tx_values, tx_ports = results[(name, key, tx_mode)]
        rx_values, rx_ports = results[(name, key, rx_mode)]
        row = {figure: tx_values[figure] for figure in TX_FIGURES}
        row.update({figure: rx_values[figure] for figure in RX_FIGURES})
        reference = results[(name, "macro", "both")][1]
        row["drift_v"] = max(operating_drift(reference, tx_ports), operating_drift(reference, rx_ports))
        merged[key] = row
    return merged


COLUMNS = [("tx_il_db", "TX loss"), ("rx_il_db", "RX loss"), ("rx_nf_db", "RX noise figure"),
           ("tx_rl_db", "TX return loss, TX mode"), ("rx_rl_db", "RX return loss, RX mode"),
           ("ant_rl_tx_db", "ANT return loss, TX mode"), ("ant_rl_rx_db", "ANT return loss, RX mode")]


def table(merged, variants):
    lines = ["| copy | " + " | ".join(f"{title} (dB)" for _, title in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    base = merged["macro"]
    for key, label, _ in variants:
        cells = []
        for figure, _ in COLUMNS:
            value = merged[key][figure]
            cells.append(f"{value:.2f}" if key == "macro" else f"{value:.2f} ({value - base[figure]:+.2f})")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def mismatch_table(merged_by_corner, variants, keys=("macro", "bound")):
    labels = {key: label for key, label, _ in variants}
    lines = ["| corner | path | copy | transducer loss (dB) | mismatch at input (dB) | mismatch at output (dB) "
             "| loss after input mismatch (dB) | loss of available gain (dB) | noise figure from available gain (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, merged in merged_by_corner.items():
        for figure, label in (("tx_path", "TX to ANT"), ("rx_path", "ANT to RX")):
            for key in keys:
                item = merged[key][figure]
                figure_cell = f"{item['figure']:.2f}" if figure == "rx_path" else ""
                lines.append(f"| {name} | {label} | {labels[key]} | {item['transducer']:.2f} | {item['source']:.2f} | "
                             f"{item['load']:.2f} | {item['dissipated']:.2f} | {item['available']:.2f} | {figure_cell} |")
    return lines


def corner_title(name):
    where = sim.corner(name)
    return f"{name} ({where['process']}, {where['vdd']:g} V, {where['temp']:g} C, {where['passive']} passives)"


def section(merged_by_corner, variants):
    drift = max(row["drift_v"] for merged in merged_by_corner.values() for row in merged.values())
    lines = [HEADING, "",
             "The loss at slow_hot is split by contributor on copies of the macro's netlists, each with one contributor "
             "made ideal. `make breakdown` writes this section. It runs the `sparams` and `noise` benches on the macro and "
             "on every copy at slow_hot and at typical, together with an AC run that drives each port in turn and gives "
             "the three-port S-matrix of each mode. The RX return loss comes from that run, and the figures that both "
             "runs make agree within 0.01 dB. All figures come from the extracted arms (make layout), the other blocks' "
             "schematics and the 2.2 nH coil, at normal speed.", "",
             "| copy | what is ideal |", "|---|---|",
             "| macro | nothing |",
             "| lossless coil | the coil's series resistance is 1 uohm |",
             "| on arm's channel shorted | each device of the on arm is bridged drain to source by 1 mohm and keeps its "
             "capacitances (the TX arm for the TX figures, the RX arm for the RX figures) |",
             "| no junctions | every arm device has as, ad, ps and pd near zero. "
             "The gate-edge junction and the channel's own depletion capacitance remain. |",
             "| off arms open | the arms that are off are disconnected from ANT or RX (the RX arm for the TX figures, the TX "
             "and shunt arms for the RX figures) |",
             "| ideal blocks | every DC block is an ideal 1 uF capacitor |",
             "| ideal bias | channel feeds, gate resistors and drain-source resistors are noiseless 100 Mohm resistors, and "
             "the pMOS bypasses are removed |",
             "| no wiring capacitance | Magic's wiring capacitors in the three arms are removed |",
             "| on arm and coil alone | ideal blocks and bias, no wiring capacitance and the off arms open: all that is "
             "left is the on arm's devices and the coil |", "",
             f"Every copy holds the operating point of the macro within {drift * 1000:.1f} mV on every arm node and on "
             "VHALF in both modes. The change against the macro is given in parentheses.", ""]
    for name, merged in merged_by_corner.items():
        lines += [f"### {corner_title(name)}", "", *table(merged, variants), ""]
    lines += ["### Mismatch and dissipation", "",
              "Each path's transducer loss is split into the reflection at its two ports, 10 log10(1 - |S|²), and what "
              "remains. The noise figure of a passive network at one temperature follows its available gain, which is "
              "the transducer loss less the mismatch at the output port, so it is this figure, not the transducer loss, "
              "that the noise bench should be compared with.", "",
              *mismatch_table(merged_by_corner, variants), ""]
    return "\n".join(lines)


def write_section(text, path=DOC):
    """Replaces the generated section of the document, or appends it."""
    document = path.read_text()
    start = document.find(f"\n{HEADING}\n")
    if start < 0:
        path.write_text(document.rstrip("\n") + "\n\n" + text)
        return
    following = re.search(r"^## ", document[start + len(HEADING) + 2:], re.M)
    end = start + len(HEADING) + 2 + following.start() if following else len(document)
    rest = document[end:]
    path.write_text(document[:start + 1] + text + ("\n" + rest if rest else ""))


def report(merged_by_corner, variants):
    for name, merged in merged_by_corner.items():
        print(f"corner {corner_title(name)}")
        print("\n".join(table(merged, variants)))
        print()
    print("\n".join(mismatch_table(merged_by_corner, variants)))


# worst-corner sizing

PRESENT = {"tx": 840, "rx": 900, "sh": 40, "tx_port": 12.0, "tx_ant": 12.0, "rx_ant": 12.0, "rx_port": 12.0, "coil": 2.2}
SIZING_CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
FUNCTION_RUNS = (("typical", 0), ("typical", 1), ("slow_hot", 0))
SEARCH_FIGURES = ("tx_il_db", "rx_il_db", "rx_nf_db", "ant_rl_tx_db", "ant_rl_rx_db", "tx_iso_db")
ANT_RL_MIN_DB = 10.0
ISOLATION_MIN_DB = 25.0


def grid(**values):
    """Every combination of the values given, with the rest of the point at the present sizing."""
    return [dict(PRESENT, **dict(zip(values, combination))) for combination in itertools.product(*values.values())]


# each grid is centred on the best point of the one before
GRIDS = [
    grid(tx=(700, 840, 1000), rx=(1000, 1200, 1400), coil=(2.2, 2.7, 3.3, 3.9, 4.7)),
    grid(tx=(700, 840), rx=(1000, 1200), coil=(2.2, 2.45, 2.7), tx_ant=(8, 12), rx_ant=(6, 10), sh=(60, 120), rx_port=(12,)),
    grid(tx=(780, 840, 900), rx=(900, 1000, 1100), coil=(2.35, 2.45, 2.55), rx_ant=(10, 12), sh=(60,), rx_port=(12,)),
    grid(tx=(840,), rx=(800, 900), coil=(2.55, 2.65, 2.8), sh=(40, 60), rx_ant=(12,), rx_port=(12,)),
]


def sized(point):
    """TX compensation and the widths, blocks and coil of one point."""
    return [compensation("tx", point["tx"]), width("tx", point["tx"]), width("rx", point["rx"]),
            width("sh", point["sh"]), *[blocks(arm, end, point[f"{arm}_{end}"]) for arm in ("tx", "rx") for end in ("port", "ant")],
            coil(point["coil"])]


def label(point):
    return "_".join(f"{key}{value:g}" for key, value in point.items())


def evaluate(netlist, points, names, folder):
    """sparams and noise of every point at every corner named."""
    jobs, index = [], []
    for name in names:
        where = sim.corner(name)
        for number, point in enumerate(points):
            edited = netlist.edited(sized(point))
            for bench in ("sparams", "noise"):
                jobs.append((edited, where, folder / name / label(point) / bench, bench))
                index.append((name, number, bench))
    outputs = dict(zip(index, run_all(jobs)))
    results = {}
    for name in names:
        for number in range(len(points)):
            values = {**outputs[(name, number, "sparams")], **outputs[(name, number, "noise")]}
            missing = [figure for figure in SEARCH_FIGURES if figure not in values]
            if missing:
                raise BreakdownError(f"{label(points[number])} at {name}: no {', '.join(missing)}")
            results[(name, number)] = {figure: values[figure] for figure in SEARCH_FIGURES}
    return results


def worse_loss(values):
    return max(values["tx_il_db"], values["rx_il_db"])


def violations(values):
    found = []
    for figure in ("ant_rl_tx_db", "ant_rl_rx_db"):
        if values[figure] < ANT_RL_MIN_DB:
            found.append(f"{figure} {values[figure]:.2f}")
    if values["tx_iso_db"] < ISOLATION_MIN_DB:
        found.append(f"tx_iso_db {values['tx_iso_db']:.2f}")
    return found


def search(netlist, folder):
    """The grid point with the least worse loss at slow_hot that holds ANT return loss and isolation there."""
    points = list({label(point): point for points in GRIDS for point in points}.values())
    results = evaluate(netlist, points, ["slow_hot"], folder)
    ranked = sorted((worse_loss(results[("slow_hot", number)]), number) for number in range(len(points))
                    if not violations(results[("slow_hot", number)]))
    if not ranked:
        raise BreakdownError("no grid point holds ANT return loss and isolation at slow_hot")
    return points, results, points[ranked[0][1]]


def check(netlist, chosen, folder):
    """The chosen points at the four corners, and the function bench where its row is closest."""
    corners = evaluate(netlist, chosen, SIZING_CORNERS, folder)
    jobs, index = [], []
    for number, point in enumerate(chosen):
        edited = netlist.edited(sized(point))
        for name, speed in FUNCTION_RUNS:
            jobs.append((edited, sim.corner(name), folder / name / label(point) / f"function_speed{speed}", "function", speed))
            index.append((number, name, speed))
    function = {}
    for key, values in zip(index, run_all(jobs)):
        if "worst_loss_db" not in values:
            raise BreakdownError(f"function printed no worst_loss_db for {label(chosen[key[0]])} at {key[1]}")
        function[key] = values["worst_loss_db"]
    return corners, function


def search_report(points, results, chosen, corners, function):
    print(f"grid: {len(points)} points at slow_hot, the ten with the least worse loss")
    ranked = sorted(range(len(points)), key=lambda number: worse_loss(results[("slow_hot", number)]))
    for number in ranked[:10]:
        values = results[("slow_hot", number)]
        print(f"  {label(points[number])}: " + " ".join(f"{key} = {value:.3f}" for key, value in values.items()))
    for number, point in enumerate(chosen):
        print(f"{'present' if number == 0 else 'best'}: {label(point)}")
        for name in SIZING_CORNERS:
            values = corners[(name, number)]
            problems = violations(values)
            print(f"  {name}: " + " ".join(f"{key} = {value:.3f}" for key, value in values.items())
                  + (f" fails {', '.join(problems)}" if problems else ""))
        for name, speed in FUNCTION_RUNS:
            print(f"  function {name} speed {speed}: worst_loss_db = {function[(number, name, speed)]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loss breakdown of the macro by contributor")
    parser.add_argument("--corner", action="append", help="corner to run and print only; default slow_hot and typical")
    parser.add_argument("--no-doc", action="store_true", help="print only, leave doc/sizing.md as it is")
    parser.add_argument("--search", action="store_true", help="the worst-corner sizing search instead, printed only")
    args = parser.parse_args(argv)
    if args.search:
        folder = ROOT / "build" / "search"
        try:
            netlist = Netlist()
            points, results, best = search(netlist, folder)
            chosen = [PRESENT, best]
            corners, function = check(netlist, chosen, folder)
        except (sim.SimError, BreakdownError) as error:
            sys.exit(f"error: {error}")
        search_report(points, results, chosen, corners, function)
        return
    names = args.corner or list(CORNERS)
    folder = ROOT / "build" / "breakdown"
    try:
        built = copies(Netlist(extracted=True), VARIANTS)
        results = measure_copies(built, names, folder)
        merged_by_corner = {name: rows(results, name, VARIANTS) for name in names}
    except (sim.SimError, BreakdownError, raw.RawError, MeasureError) as error:
        sys.exit(f"error: {error}")
    report(merged_by_corner, VARIANTS)
    drift = max(row["drift_v"] for merged in merged_by_corner.values() for row in merged.values())
    if drift > OP_TOLERANCE_V:
        sys.exit(f"error: a copy moves the operating point by {drift * 1000:.1f} mV, more than "
                 f"{OP_TOLERANCE_V * 1000:.0f} mV")
    if not (args.no_doc or args.corner):
        write_section(section(merged_by_corner, VARIANTS))


if __name__ == "__main__":
    main()
