import math
import re
from pathlib import Path

from ..measure.two_tone import products

ROOT = Path(__file__).resolve().parent.parent.parent
F0 = 2.4e9

# arm, the end at a, and the state of each arm in tx mode
ARMS = ("tx", "rx", "sh")
TX_MODE = {"tx": "on", "rx": "off", "sh": "on"}

# two tones 50 MHz apart about each centre, so that a 40 ns window holds whole periods of both and of their products
SPACING = 50e6
F1 = F0 - SPACING / 2
F2 = F0 + SPACING / 2
WINDOW = 40e-9

# The arms' bias nodes settle with a time constant of about 80 ns after the tones start (slow_cold, 1 GHz), so
# IIP3 still moves by about 0.03 dB after 150 ns.
SETTLE = 150e-9

# the model has no slow bias node, so its own two-tone runs settle within a few ring times of the coil
MODEL_SETTLE = 30e-9

# per-tone available powers in dBm: the lower is the IIP3 level, the upper sets the fifth-order term
FIT_DBM = (6.0, 10.0)

# centres of the transistor two-tone runs: the fit uses f0 at both levels and 1 GHz at the lower, and 5 GHz is
# a check that the fit never sees
CENTRES = (1.0e9, F0, 5.0e9)
FIT_RUNS = ((F0, FIT_DBM[0]), (F0, FIT_DBM[1]), (1.0e9, FIT_DBM[0]))



def tones(centre):
    return centre - SPACING / 2, centre + SPACING / 2


def step(centre):
    """Time step cap of a two-tone run: 40 points or more a period of the centre, in whole picoseconds.

    Halving it moved IIP3 by 0.01 dB at 1 GHz, 0.02 dB at 2.4 GHz and 0.015 dB at 5 GHz."""
    return max(1, math.floor(1e12 / (40 * centre))) * 1e-12


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def blocks(netlist):
    """Block capacitor lines of each arm end, from the arms' subcircuits in the netlist."""
    found = {}
    arm = ports = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            arm = name.removeprefix("trsw_arm_") if name.startswith("trsw_arm_") else None
            ports = words[2:4]
            continue
        if key.startswith(".ends"):
            arm = None
            continue
        if arm is None or "cap_cmim" not in [word.lower() for word in words]:
            continue
        nodes = words[1:3]
        for end, port in zip("ab", ports):
            if port in nodes:
                inner = nodes[1] if nodes[0] == port else nodes[0]
                sizes = " ".join(word for word in words[3:] if "=" in word)
                found.setdefault(arm, {}).setdefault(end, []).append((inner, sizes))
    for arm in ARMS:
        for end in "ab":
            if not found.get(arm, {}).get(end):
                raise ValueError(f"{netlist}: no block capacitor at end {end} of trsw_arm_{arm}")
    return found


def block_deck(header, netlist):
    lines = ["block capacitors", *includes(header, netlist)]
    for arm, ends in blocks(netlist).items():
        for end, caps in ends.items():
            node = f"{arm}_{end}"
            lines += [f"v{node} s{node} 0 dc 0 ac 1", f"r{node} s{node} {node} 50"]
            lines += [f"x{node}_{index} {node} 0 cap_cmim {sizes}" for index, (_, sizes) in enumerate(caps)]
    lines += [".control", f"ac lin 1 {F0:g} {F0:g}", "write blocks.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arm_deck(header, netlist):
    """Each arm in each state, driven once from a and once from b, with 50-ohm ends."""
    lines = ["arm two-ports", *includes(header, netlist),
             "vvdd vdd 0 {vdd}",
             "* on: gates at vdd, channel at vdd/2; off: gates at 0, channel at vdd; bypasses off",
             "vgon gon 0 {vdd}", "vcon con 0 {vdd/2}", "vgoff goff 0 0", "vcoff coff 0 {vdd}"]
    for arm in ARMS:
        for state, gate, channel in (("on", "gon", "con"), ("off", "goff", "coff")):
            for drive in "ab":
                name = f"{arm}_{state}_{drive}"
                source_a = f"s{name}" if drive == "a" else "0"
                source_b = f"s{name}" if drive == "b" else "0"
                lines += [f"v{name} s{name} 0 dc 0 ac 1",
                          f"r{name}_a {source_a} {name}_a 50",
                          f"r{name}_b {source_b} {name}_b 50",
                          f"x{name} {name}_a {name}_b {gate} {channel} 0 vdd vdd vdd 0 trsw_arm_{arm}"]
    lines += [".control", f"ac lin 1 {F0:g} {F0:g}", "write arms.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_deck(header, netlist):
    """The on arm's gate and channel feeds, from bus to middle gate and to middle channel node,
    with the bypasses off (normal speed) and open (fast speed), ends loaded by 50 ohm."""
    lines = ["arm bias feeds", *includes(header, netlist), "vvdd vdd 0 {vdd}"]
    for arm in ARMS:
        for speed, bypass, opened in (("normal", "vdd", "0"), ("fast", "0", "vdd")):
            for feed in ("gate", "channel"):
                name = f"{arm}_{speed}_{feed}"
                gate = f"g{name}" if feed == "gate" else f"gon_{name}"
                channel = f"c{name}" if feed == "channel" else f"con_{name}"
                lines += [f"vg{name} {gate} 0 dc {{vdd}}" + (" ac 1" if feed == "gate" else ""),
                          f"vc{name} {channel} 0 dc {{vdd/2}}" + (" ac 1" if feed == "channel" else ""),
                          f"r{name}_a {name}_a 0 50", f"r{name}_b {name}_b 0 50",
                          f"x{name} {name}_a {name}_b {gate} {channel} {opened} {bypass} {bypass} vdd 0 trsw_arm_{arm}"]
    lines += [".control", "ac dec 40 1k 10g", "write control.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes(arm, speed):
    name = f"{arm}_{speed}"
    return f"v(x{name}_gate.g2)", f"v(x{name}_channel.n1)"


def two_tone_core(header, netlist, tone_dbm, raw, centre=F0):
    """Transistor two-tone run, tx to ant, on the three arms in tx mode with their buses held."""
    f1, f2 = tones(centre)
    lines = [f"arm two-tone run at {tone_dbm:g} dBm a tone about {centre / 1e9:g} GHz", *includes(header, netlist),
             f".include {ROOT / 'benches' / 'harness.sp'}",
             ".func emf(p) {2*sqrt(0.1*pwr(10, p/10))}",
             "vvdd vdd 0 {vdd}",
             "vgon gon 0 {vdd}", "vcon con 0 {vdd/2}", "vgoff goff 0 0", "vcoff coff 0 {vdd}",
             "vramp ramp 0 pwl(0 0 2n 1)",
             f"btx tx_source 0 v = v(ramp)*{{emf({tone_dbm:g})}}*(sin(2*pi*{f1:g}*time) + sin(2*pi*{f2:g}*time))",
             "xharness ant tx rx mode speed rst_n 0 tx_source 0 0 0 0 harness",
             *[f"xa{arm} {a} {b} {'gon con' if TX_MODE[arm] == 'on' else 'goff coff'} 0 vdd vdd vdd 0 trsw_arm_{arm}"
               for arm, a, b in (("tx", "tx", "ant"), ("rx", "ant", "rx"), ("sh", "rx", "0"))],
             ".save v(ant) v(xatx.n0) v(xatx.n3)",
             "* KLU gave the SPARSE waveform to ten digits in half the time",
             ".option klu",
             ".control",
             "* the step cap holds the accuracy, so reltol is looser than the global 1e-4",
             "option reltol=1e-3",
             f"tran {step(centre):g} {SETTLE + WINDOW:g} 0 {step(centre):g}",
             f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def card(parameters, name="trsw_fit"):
    words = [f"+ {key}={value:.6g}" for key, value in parameters.items()]
    return "\n".join([f".model {name} trsw_model", *words]) + "\n"


def bench_deck(deck, header, card_path):
    """A macro bench with the model in place of trsw_top, given the bench's text."""
    lines = deck.splitlines()
    out = []
    instance = re.compile(r"^x(\w+)\s+((?:\S+\s+){9})trsw_top\s*$", re.I)
    swapped = 0
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".include") and any(name in stripped for name in ("trsw_top", "trsw_core", "sg13g2_stdcell")):
            continue
        match = instance.match(line.strip())
        if match:
            out.append(f"n{match[1]} {match[2]}trsw_fit")
            swapped += 1
            continue
        out.append(line.replace(".include benches/", f".include {ROOT}/benches/"))
    if swapped != 1:
        raise ValueError(f"expected one trsw_top instance in the bench, found {swapped}")
    return "\n".join([lines[0] + ", model", f".include {header}", ".param speed=0", f".include {card_path}", *out]) + "\n"


def transistor_deck(deck, header, netlist):
    """A macro bench on the transistors, with the header and cells that signoff would supply."""
    lines = deck.splitlines()
    out = []
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".include") and "sg13g2_stdcell" in stripped:
            continue
        out.append(line.replace(".include spice/", f".include {ROOT}/spice/").replace(
            ".include benches/", f".include {ROOT}/benches/"))
    return "\n".join([lines[0], *includes(header, netlist), ".param speed=0", *out]) + "\n"


def model_deck(title, header, card_path, source, analysis, saves="v(ant)", speed=0, harness_tx="tx_source"):
    """The model in tx mode in the macro's harness, with a source line into tx and an analysis."""
    lines = [title, f".include {header}", f".param speed={speed}", f".include {card_path}",
             f".include {ROOT / 'benches' / 'harness.sp'}",
             ".func emf(p) {2*sqrt(0.1*pwr(10, p/10))}",
             "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}",
             "vmode_source mode_source 0 {vddl}", "vspeed_source speed_source 0 {speed*vddl}",
             "vrst_source rst_source 0 {vddl}",
             *source,
             f"xharness ant tx rx mode speed rst_n 0 {harness_tx} 0 mode_source speed_source rst_source harness",
             "ndut ant tx rx mode speed rst_n vdd vddl 0 trsw_fit",
             f".save {saves}",
             ".control", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_two_tone(header, card_path, tone_dbm, centre, raw, speed=0, settle=MODEL_SETTLE, window=WINDOW):
    """Two tones about a centre into tx on the model in tx mode."""
    f1, f2 = tones(centre)
    source = ["vramp ramp 0 pwl(0 0 2n 1)",
              f"btx tx_source 0 v = v(ramp)*{{emf({tone_dbm:g})}}*(sin(2*pi*{f1:g}*time) + sin(2*pi*{f2:g}*time))"]
    return model_deck(f"model two-tone run at {tone_dbm:g} dBm a tone about {centre / 1e9:g} GHz", header, card_path,
                      source, [f"tran {step(centre):g} {settle + window:g} 0 {step(centre):g}", f"write {raw}"],
                      speed=speed)


TRANSFER = "v(ant) v(ndut#tx_a) v(ndut#tx_b)"


def transfer_raw(centre):
    return f"transfer_{centre / 1e6:g}mhz.raw"


def model_transfer(header, card_path, centres):
    """A unit current into ant in tx mode on the model, at the two products about each centre, a raw file a centre.

    The network is reciprocal, so the voltage at each arm node is also the voltage at ant per unit current
    into that node."""
    analysis = []
    for centre in centres:
        lower, upper = products(*tones(centre))
        # ngspice gives one point for lin 2, so the middle of three is dropped
        analysis += [f"ac lin 3 {lower:g} {upper:g}", f"write {transfer_raw(centre)} {TRANSFER}"]
    return model_deck("model transfer to ant", header, card_path, ["iant 0 ant dc 0 ac 1"], analysis,
                      saves=TRANSFER, harness_tx="0")
