"""Block benches at the crossings of process, supply, temperature and passives, outside sign-off."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trswitch import sim

ROOT = sim.ROOT
DOC = ROOT / "doc" / "crossings.md"
BUILD = ROOT / "build" / "crossings"
COMMAND = "make crossings"

CROSSINGS = {
    "slow_cold_low": dict(process="ss", passive="wcs", vdd=3.0, temp=-40, vddl=1.08),
    "slow_cold_high": dict(process="ss", passive="wcs", vdd=3.6, temp=-40, vddl=1.32),
    "fast_hot_low": dict(process="ff", passive="bcs", vdd=3.0, temp=85, vddl=1.08),
    "slow_fast_passives": dict(process="ss", passive="bcs", vdd=3.0, temp=-40, vddl=1.08),
    "fast_slow_passives": dict(process="ff", passive="wcs", vdd=3.6, temp=85, vddl=1.32),
}

# the window only opens at speed 1
BENCHES = {"lvl_default": {}, "boost": {"speed": 1}, "ctrl": {}, "drv": {}, "lvl": {}, "bias": {}, "bypass": {}}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M)

# boost time constant that the 12 pF series blocks are sized for, the pmos bypasses at each series arm end
# and the channel feed
BOOST_TAU_NS = 7.0
TX_BLOCK_PF = 12.0
TX_BYPASSES = 8
CHANNEL_FEED_OHM = 5e3

RAMPS = ("fast", "mid", "slow")
COPIES = ("normal", "fast")


class MissingFigure(KeyError):
    pass


class Figures(dict):
    def __missing__(self, name):
        raise MissingFigure(name)


def low(value, where):
    return value <= 0.1 * where["vdd"]


def high(value, where):
    return value >= 0.9 * where["vdd"]


# pass conditions: (bench, text, test of the bench's figures, the crossing and every bench's figures there)
CONDITIONS = [
    ("bias", "start-up within the specification's 200 us",
     lambda figures, where, others: figures["startup_us"] <= 200),
    ("bias", "VHALF within 2% of VDD/2 before the first kick and after the last",
     lambda figures, where, others: all(abs(figures[name]) <= 0.02 * where["vdd"] / 2 * 1e3
                                        for name in ("static_error_mv", "static_error_end_mv"))),
    ("bias", "VHALF back within 2% of VDD/2 300 ns after every edge",
     lambda figures, where, others: all(abs(figures[f"{speed}_{edge}_300ns_mv"]) <= 0.02 * where["vdd"] / 2 * 1e3
                                        for speed in ("fast", "normal") for edge in ("rt", "tr"))),
    # The shunt arm is judged at normal speed only: its channel sets how hard it shunts the rx port in tx
    # mode, which the tx isolation row judges, and enters neither path's envelope.
    ("boost", "window at least three boosted rx arm channel time constants (drv at the same crossing)",
     lambda figures, where, others: figures["boost_width_min_ns"] >= 3 * others["drv"]["rx_channel_on_ns_fast"]),
    ("boost", "kick at least five normal channel time constants (drv at the same crossing)",
     lambda figures, where, others: figures["kick_width_min_us"] * 1e3 >= 5 * max(
         others["drv"]["rx_channel_on_ns_normal"], others["drv"]["sh_channel_on_ns_normal"])),
    ("boost", "no window or kick at power-up or under reset (below 10% of VDDL)",
     lambda figures, where, others: all(figures[name] <= 0.1 * where["vddl"] for name in (
         "boost_power_up_peak_v", "boost_quiet_peak_v", "kick_power_up_peak_v", "kick_quiet_peak_v"))),
    ("bypass", f"tx block of {TX_BLOCK_PF:g} pF through {TX_BYPASSES} bypasses within {BOOST_TAU_NS:g} ns",
     lambda figures, where, others: TX_BLOCK_PF * 1e-12 * figures["r_on_ohm"] / TX_BYPASSES <= BOOST_TAU_NS * 1e-9),
    ("bypass", f"{TX_BYPASSES} off bypasses at least 100 times the {CHANNEL_FEED_OHM / 1e3:g} kohm channel feed",
     lambda figures, where, others: figures["r_off_mohm"] * 1e6 / TX_BYPASSES >= 100 * CHANNEL_FEED_OHM),
    ("ctrl", "every state decoded",
     lambda figures, where, others: figures["wrong_states"] == 0),
    ("ctrl", "output edges under 0.3 ns",
     lambda figures, where, others: figures["edge_max_ns"] <= 0.3),
    ("drv", "VDD alone: rx arm off and shunt arm on, buses within 10% of their levels",
     lambda figures, where, others: all(
         low(figures[f"grx_vdd_alone_v_{copy}"], where) and high(figures[f"crx_vdd_alone_v_{copy}"], where)
         and high(figures[f"gsh_vdd_alone_v_{copy}"], where)
         and abs(figures[f"csh_vdd_alone_v_{copy}"] - where["vdd"] / 2) <= 0.1 * where["vdd"] / 2
         for copy in COPIES)),
    ("drv", "break before make: cross conduction under 1 mA",
     lambda figures, where, others: all(figures[f"cross_{arm}_ma_{copy}"] <= 1 for arm in ("rx", "sh") for copy in COPIES)),
    ("drv", f"boosted rx arm channel time constant within {BOOST_TAU_NS:g} ns",
     lambda figures, where, others: figures["rx_channel_on_ns_fast"] <= BOOST_TAU_NS),
    ("lvl", "VDD alone: out within 10% of 0 V and outb of VDD",
     lambda figures, where, others: low(figures["out_alone_v"], where) and high(figures["outb_alone_v"], where)),
    ("lvl", "both outputs high together at each edge, for the drivers' break before make",
     lambda figures, where, others: figures["overlap_in_rise_ns"] > 0 and figures["overlap_in_fall_ns"] > 0),
    ("lvl", "out crosses 10% and 90% of VDD at both edges",
     lambda figures, where, others: figures["out_rise_edge_ns"] > 0 and figures["out_fall_edge_ns"] > 0),
    ("lvl_default", "VDD alone and after VDDL is lost: out within 10% of 0 V and outb of VDD",
     lambda figures, where, others: all(
         low(figures[f"out_{state}_v_{ramp}"], where) and high(figures[f"outb_{state}_v_{ramp}"], where)
         for state in ("vdd_alone", "vddl_lost") for ramp in RAMPS)),
    ("lvl_default", "released below 90% of VDDL, then out within 10% of the rails",
     lambda figures, where, others: all(
         figures[f"vddl_release_v_{ramp}"] <= 0.9 * where["vddl"] and high(figures[f"out_vddl_high_v_{ramp}"], where)
         and low(figures[f"out_in_low_v_{ramp}"], where) for ramp in RAMPS)),
]

# causes found by reading the failing runs; a failure without an entry is reported as not analysed
CAUSES = {}

KEY_FIGURES = {
    "bias": ["startup_us", "static_error_mv", "fast_rt_20ns_mv", "fast_rt_300ns_mv", "normal_rt_300ns_mv"],
    "boost": ["boost_width_min_ns", "boost_width_max_ns", "kick_width_min_us", "boost_quiet_peak_v"],
    "bypass": ["r_on_ohm", "r_off_mohm"],
    "ctrl": ["wrong_states", "delay_max_ns", "edge_max_ns"],
    "drv": ["rx_channel_on_ns_fast", "sh_channel_on_ns_fast", "rx_channel_on_ns_normal", "cross_rx_ma_normal"],
    "lvl": ["out_alone_v", "outb_alone_v", "overlap_in_rise_ns", "overlap_in_fall_ns"],
    "lvl_default": ["out_vdd_alone_v_slow", "vddl_release_v_slow", "out_vddl_high_v_slow", "out_vddl_lost_v_fast"],
}


def simulate(job):
    bench, crossing = job
    folder = BUILD / f"{bench}_{crossing}"
    try:
        log = sim.run(ROOT / "benches" / "blocks" / f"{bench}.sp", CROSSINGS[crossing], BENCHES[bench], folder, quiet=True)
    except sim.SimError as error:
        return job, None, str(error)
    return job, Figures((name, float(value)) for name, value in FIGURE.findall(log)), None


def judge(results):
    """Every condition of every bench at every crossing, as (passed, reasons) by (bench, crossing)."""
    verdicts = {}
    for (bench, crossing), (figures, error) in results.items():
        if error:
            verdicts[bench, crossing] = (False, [f"did not simulate: {error}"])
            continue
        others = {other: results.get((other, crossing), (None, None))[0] or Figures() for other in BENCHES}
        reasons = []
        for owner, text, test in CONDITIONS:
            if owner != bench:
                continue
            try:
                if not test(figures, CROSSINGS[crossing], others):
                    reasons.append(text)
            except MissingFigure as missing:
                reasons.append(f"{text}: no figure {missing.args[0]}")
        verdicts[bench, crossing] = (not reasons, reasons)
    return verdicts


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e5 or abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.3g}"


def report(results, verdicts):
    lines = ["<!-- make crossings writes this file (python3 -m trswitch.crossings); do not edit it by hand -->",
             "# Block benches at the crossings",
             "",
             "Each block bench under benches/blocks runs once at each crossing of process, passives, supply, "
             "temperature and VDDL that the specification's ranges allow. The runs are outside CI and are "
             f"made by `{COMMAND}`. All figures come from the schematic with the kit's models. The boost bench runs at "
             "SPEED = 1, where the window opens.",
             "",
             "| crossing | process | res, cap | VDD (V) | temp (C) | VDDL (V) |",
             "|---|---|---|---|---|---|"]
    for name, where in CROSSINGS.items():
        lines.append(f"| {name} | {where['process']} | {where['passive']} | {where['vdd']:.1f} | {where['temp']:g} "
                     f"| {where['vddl']:.2f} |")
    lines += ["", "## Pass conditions", "",
              "A run that does not simulate, or that lacks a figure named here, fails. The window and the drivers' "
              "boosted time constant are judged on the RX arm alone. The shunt arm's channel sets only how hard it "
              "shunts the RX port in TX mode, which the TX isolation row judges (31.5 dB worst on the extracted arms), "
              "and it enters neither path's envelope, so its boosted time constant (sh_channel_on_ns_fast) is printed and not "
              "judged; the kick is judged on both.", "",
              "| block | condition |", "|---|---|"]
    lines += [f"| {bench} | {text} |" for bench, text, _ in CONDITIONS]
    lines += ["", "## Results", "", "| block | crossing | key figures | result |", "|---|---|---|---|"]
    for bench in BENCHES:
        for crossing in CROSSINGS:
            figures, _ = results[bench, crossing]
            shown = ", ".join(f"{name} {number(figures[name])}" for name in KEY_FIGURES[bench]
                              if figures and name in figures) or "none"
            lines.append(f"| {bench} | {crossing} | {shown} | {'pass' if verdicts[bench, crossing][0] else 'fail'} |")
    failed = [(key, reasons) for key, (passed, reasons) in verdicts.items() if not passed]
    lines += ["", "## Failures", ""]
    if not failed:
        lines.append("None.")
    for (bench, crossing), reasons in failed:
        cause = CAUSES.get((bench, crossing), "The cause has not been analysed.")
        lines += [f"{bench} at {crossing} misses: " + "; ".join(reasons) + f". {cause}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for (bench, crossing), figures, error in pool.map(simulate, jobs):
            results[bench, crossing] = (figures, error)
            print(f"{bench} at {crossing}: {'ran' if figures is not None else error}", flush=True)
    verdicts = judge(results)
    DOC.write_text(report(results, verdicts))
    failed = sorted(f"{bench} at {crossing}" for (bench, crossing), (passed, _) in verdicts.items() if not passed)
    print(f"{len(verdicts) - len(failed)} of {len(verdicts)} passed; {DOC.relative_to(ROOT)} written")
    if failed:
        sys.exit("failed: " + ", ".join(failed))


if __name__ == "__main__":
    main()
