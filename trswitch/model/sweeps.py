"""make model: the fit at every corner, then the runs too long for CI, on the model."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import sim
from ..measure import compression, loss, tones
from ..measure.error import MeasureError
from . import corner, decks, fit, run

BUILD = decks.ROOT / "build" / "model"
DOC = decks.ROOT / "doc"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
ARMS = ("trsw_arm_tx", "trsw_arm_rx", "trsw_arm_sh")
BLOCKS = ("trsw_lvl", "trsw_drv", "trsw_boost", "trsw_bias", "trsw_ctrl")

# compression sweep, available power at tx in dBm, one step each
SWEEP_DBM = np.arange(-10.0, 25.01, 0.5)
DWELL = 10e-9

# two-tone centres of the model's curve in MHz, tones 50 MHz apart, with the centres of the arms' runs among them
CENTRES_MHZ = sorted({*range(1000, 6001, 500), *(round(centre / 1e6) for centre in decks.CENTRES)})

WORKERS = 2


def netlist(folder):
    """The netlist that signoff supplies: extracted arms, schematics of the other blocks, the kit's cells."""
    parts = []
    for cell in ARMS:
        path = decks.ROOT / "build" / "merged" / f"{cell}.spice"
        if not path.exists():
            raise MeasureError(f"{path} is missing; run make layout first")
        parts.append(path.read_text())
    parts += [(decks.ROOT / "spice" / f"{cell}.sp").read_text() for cell in BLOCKS]
    parts.append((sim.pdk() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text())
    target = folder / "cells.spice"
    target.write_text("\n".join(parts))
    return target


def sweep_deck(header, card, speed, raw):
    """One tone into tx in power steps, on the model in tx mode."""
    points = [(0.0, 0.0)]
    for index, power in enumerate(SWEEP_DBM):
        start = 2e-9 + index * DWELL
        points += [(start, points[-1][1]), (start + 0.2e-9, 2 * np.sqrt(0.1 * 10 ** (power / 10)))]
    end = 2e-9 + len(SWEEP_DBM) * DWELL
    source = [f"vamp amp 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in points)})",
              f"btx tx_source 0 v = v(amp)*sin(2*pi*{decks.F0:g}*time)"]
    return decks.model_deck("model compression sweep", header, card, source, [f"tran 5p {end:g} 0 5p", f"write {raw}"],
                            saves="v(ant) v(tx_source)", speed=speed)


def compression_curve(folder, header, card, speed):
    name = f"sweep_{speed}"
    run.ngspice(folder, f"{name}.sp", sweep_deck(header, card, speed, f"{name}.raw"))
    data = run.plot(folder, f"{name}.raw")
    time = np.real(data["time"])
    rows = []
    for index, power in enumerate(SWEEP_DBM):
        end = 2e-9 + (index + 1) * DWELL
        keep = (time >= end - 10 / decks.F0) & (time <= end)
        emf = tones.amplitude(time[keep], np.real(data["v(tx_source)"])[keep], decks.F0, cycles=8)
        ant = tones.amplitude(time[keep], np.real(data["v(ant)"])[keep], decks.F0, cycles=8)
        gain = -loss.path_loss_db(emf, ant)
        rows.append((power, power + gain, gain))
    return rows


def one_corner(name):
    folder = BUILD / name
    run.prepare(folder)
    where = sim.corner(name)
    header = folder / "header.spice"
    header.write_text("\n".join(sim.header(where, {})) + "\n")
    cells = netlist(folder)

    parameters, transistor = corner.fitted(folder, header, cells)
    card = folder / "trsw_fit.model"
    card.write_text(decks.card(parameters))
    (BUILD / f"trsw_model_{name}.model").write_text(decks.card(parameters, name=f"trsw_{name}"))
    nf_transistor, nf_model = corner.agreement(folder, header, cells, card)

    curves = {speed: compression_curve(folder, header, card, speed) for speed in (0, 1)}
    powers = [row[0] for row in curves[0]]
    p1db = compression.p1db(powers, [row[2] for row in curves[0]])
    two_tone = [(centre / 1e3, corner.model_iip3(folder, header, card, centre * 1e6)) for centre in CENTRES_MHZ]
    curve = dict(zip(CENTRES_MHZ, (value for _, value in two_tone)))
    model = {centre: curve[round(centre / 1e6)] for centre in decks.CENTRES}
    error, _ = fit.iip3_error(model, transistor)
    checks = [(centre / 1e9, transistor[centre], model[centre]) for centre in decks.CENTRES]
    fit_row = {"corner": name, "nf_transistor_db": nf_transistor, "nf_model_db": nf_model,
               "nf_error_db": abs(nf_model - nf_transistor), "iip3_dbm": model[decks.F0], "p1db_dbm": p1db,
               "transistor_iip3_dbm": transistor[decks.F0], "iip3_error_db": error}
    return name, parameters, fit_row, curves, two_tone, checks


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def number(value):
    return f"{value:.6g}"


def plots(results):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, _, _, curves, _, _ in results:
        axis.plot([row[0] for row in curves[0]], [row[2] for row in curves[0]], label=name)
    axis.set_xlabel("available power at TX (dBm)")
    axis.set_ylabel("gain TX to ANT (dB)")
    axis.set_title("TX mode at 2.4 GHz, model, both speeds alike")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "model_compression.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, _, _, _, two_tone, checks in results:
        line, = axis.plot([row[0] for row in two_tone], [row[1] for row in two_tone], label=f"{name}, model")
        axis.plot([row[0] for row in checks], [row[1] for row in checks], linestyle="none", marker="o",
                  markerfacecolor="none", color=line.get_color(), label=f"{name}, arms")
    axis.set_xlabel("centre frequency (GHz), tones 50 MHz apart")
    axis.set_ylabel("IIP3 TX to ANT (dBm)")
    axis.set_title(f"TX mode, {decks.FIT_DBM[0]:g} dBm a tone: model curves, arms' runs as circles", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "model_two_tone.png")
    plt.close(figure)


def document(results):
    lines = ["<!-- written by make model (python3 -m trswitch.model.sweeps); do not edit -->", "",
             "# Model runs", "",
             "These tables come from `make model`, which fits the model at every corner from its own block and "
             "two-tone runs on the extracted arms and then runs the model alone. The transistor figures are the "
             "macro's noise bench and the arms' two-tone runs at the same corner.", "",
             "## Fit and agreement", "",
             "| corner | NF, transistors | NF, model | NF error | IIP3, arms | IIP3, model | IIP3 error | P1dB, model |",
             "|---|---|---|---|---|---|---|---|"]
    for name, _, row, _, _, _ in results:
        lines.append(f"| {name} | {row['nf_transistor_db']:.2f} dB | {row['nf_model_db']:.2f} dB | "
                     f"{row['nf_error_db']:.3f} dB | {row['transistor_iip3_dbm']:.1f} dBm | {row['iip3_dbm']:.1f} dBm | "
                     f"{row['iip3_error_db']:.2f} dB | {row['p1db_dbm']:.1f} dBm |")
    *others, last = [f"{centre / 1e9:g}" for centre in decks.CENTRES]
    centres = f"{', '.join(others)} and {last}"
    lines += ["", f"IIP3 is taken at {decks.FIT_DBM[0]:g} dBm a tone, with tones at "
              f"{decks.F1 / 1e9:g} and {decks.F2 / 1e9:g} GHz. The IIP3 error is the largest difference of the "
              f"model's IIP3 from the arms' at centres of {centres} GHz. P1dB is the available power at TX where the "
              "model's gain has fallen by 1 dB, at normal speed; the fast-speed curve is the same, because SPEED "
              "changes only the control response.", "",
              "## Parameters", "",
              "| parameter | " + " | ".join(name for name, *_ in results) + " |",
              "|---|" + "---|" * len(results)]
    keys = list(results[0][1])
    for key in keys:
        lines.append(f"| {key} | " + " | ".join(number(parameters[key]) for _, parameters, *_ in results) + " |")
    lines += ["", "## Two-tone runs against the arms", "",
              f"IIP3 from TX to ANT at {decks.FIT_DBM[0]:g} dBm a tone, from the arms' two-tone runs (extracted arms, "
              "buses held) and from the model. The fit uses the arms' runs at 1 and 2.4 GHz, so 5 GHz is a check "
              "that it never sees.", "",
              "| corner | " + " | ".join(f"{centre / 1e9:g} GHz, arms / model" for centre in decks.CENTRES) + " |",
              "|---|" + "---|" * len(decks.CENTRES)]
    for name, *_, checks in results:
        lines.append(f"| {name} | " + " | ".join(f"{arms:.1f} / {model:.1f} dBm ({model - arms:+.2f} dB)"
                                                 for _, arms, model in checks) + " |")
    lines += ["", "## Two-tone runs from 1 to 6 GHz on the model", "",
              "| centre | " + " | ".join(name for name, *_ in results) + " |", "|---|" + "---|" * len(results)]
    for index, centre in enumerate(CENTRES_MHZ):
        lines.append(f"| {centre / 1e3:g} GHz | " + " | ".join(f"{two_tone[index][1]:.1f} dBm"
                                                            for *_, two_tone, _ in results) + " |")
    lines += ["", "![compression](model_compression.png)", "", "![two-tone](model_two_tone.png)", ""]
    (DOC / "model_runs.md").write_text("\n".join(lines))


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    run.compile_model(BUILD)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one_corner, CORNERS))

    write_csv(BUILD / "fit.csv", ["corner", "nf_transistor_db", "nf_model_db", "nf_error_db", "iip3_dbm", "p1db_dbm"],
              [[row["corner"], *(number(row[key]) for key in ("nf_transistor_db", "nf_model_db", "nf_error_db",
                                                                "iip3_dbm", "p1db_dbm"))] for _, _, row, *_ in results])
    write_csv(BUILD / "compression.csv", ["corner", "speed", "pin_dbm", "pout_dbm", "gain_db"],
              [[name, speed, *(number(value) for value in row)] for name, _, _, curves, *_ in results
               for speed, rows in curves.items() for row in rows])
    write_csv(BUILD / "two_tone.csv", ["corner", "frequency_ghz", "iip3_dbm"],
              [[name, number(centre), number(value)] for name, *_, two_tone, _ in results for centre, value in two_tone])
    write_csv(BUILD / "two_tone_arms.csv", ["corner", "frequency_ghz", "arms_iip3_dbm", "model_iip3_dbm", "error_db"],
              [[name, number(centre), number(arms), number(model), number(model - arms)]
               for name, *_, checks in results for centre, arms, model in checks])
    plots(results)
    document(results)
    for name, _, row, *_ in results:
        print(f"{name}: nf_error_db = {row['nf_error_db']:.4f}, iip3_dbm = {row['iip3_dbm']:.2f}, "
              f"iip3_error_db = {row['iip3_error_db']:.3f}, p1db_dbm = {row['p1db_dbm']:.2f}")
    for name, *_, checks in results:
        print(f"{name}: " + ", ".join(f"{centre:g} GHz arms {arms:.2f} dBm, model {model:.2f} dBm"
                                      for centre, arms, model in checks))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"make model: {error}")
