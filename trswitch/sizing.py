"""Device figures at every corner, the loss bound they set and the arm widths chosen from them."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import sim

FREQUENCY = 2.4e9
Z0 = 50.0
COIL_Q = 10.0
STACK = 3
T0 = 290.0
WIDTHS_UM = np.arange(200.0, 4001.0, 50.0)

# arm figures that the sizing holds
SHUNT_LIMIT_OHM = 12.0
BLOCKS_PF = {"tx": 12.0, "rx": 10.0, "sh": 20.0}


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


def measure(where, folder):
    device = figures(sim.run("benches/sizing/device.sp", where, folder=folder / "device", quiet=True))
    sim.run("benches/sizing/gmid.sp", where, folder=folder / "gmid", quiet=True)
    tables = {}
    for kind in ("nmos", "pmos"):
        data = np.loadtxt(folder / "gmid" / f"gmid_{kind}.txt")
        tables[kind] = (data[:, 0], data[:, 1], data[:, 3])
    return device, tables


def gmid_rows(tables, densities=(0.1, 1.0, 10.0, 100.0)):
    """gm/id and gate voltage at a few current densities (uA/um) for the 10 um device."""
    rows = []
    for kind, (vgs, current, gm) in tables.items():
        for density in densities:
            target = density * 1e-6 * 10
            index = int(np.argmin(np.abs(np.abs(current) - target)))
            if abs(abs(current[index]) - target) > 0.2 * target:
                continue
            rows.append((kind, density, abs(vgs[index]), gm[index] / abs(current[index])))
    return rows


def ladder(elements):
    """ABCD matrix of a chain of ('series', Z) and ('shunt', Y) elements."""
    matrix = np.eye(2, dtype=complex)
    for kind, value in elements:
        step = np.array([[1, value], [0, 1]]) if kind == "series" else np.array([[1, 0], [value, 1]])
        matrix = matrix @ step
    return matrix


def stack(width_um, device, on, omega):
    """three devices in series with their junctions to substrate, end to end."""
    width_mm = width_um / 1000
    if on:
        series = device["ron_w_ohm_mm"] / width_mm
        node = device["csub_on_ff_um"] * 1e-15 * width_um * 1j * omega + device["gsub_on_ms_mm"] * 1e-3 * width_mm
    else:
        series = 1 / (1j * omega * device["coff_ff_um"] * 1e-15 * width_um)
        node = device["csub_off_ff_um"] * 1e-15 * width_um * 1j * omega + device["gsub_off_ms_mm"] * 1e-3 * width_mm
    elements = [("shunt", node / 2)]
    for index in range(STACK):
        elements.append(("series", series))
        elements.append(("shunt", node if index < STACK - 1 else node / 2))
    return elements


def block(picofarad, omega):
    return ("series", 1 / (1j * omega * picofarad * 1e-12))


def input_admittance(elements, load):
    (a, b), (c, d) = ladder(elements)
    return (c * load + d) / (a * load + b)


def two_port(elements):
    (a, b), (c, d) = ladder(elements)
    denominator = a + b / Z0 + c * Z0 + d
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s21, s22


def path(device, omega, on_width, elements_before, elements_after, coil):
    """coil at the antenna, then the on arm; returns available gain and |S21|."""
    coil_admittance = 1 / (1j * omega * coil) + 1 / (COIL_Q * omega * coil)
    elements = [("shunt", coil_admittance), *elements_before, *stack(on_width, device, True, omega), *elements_after]
    s21, s22 = two_port(elements)
    return abs(s21) ** 2 / (1 - abs(s22) ** 2), abs(s21)


def resonant_coil(device, omega, elements_before, on_width):
    """coil value that cancels the susceptance at the antenna node, found by a scan of the path."""
    coils = np.geomspace(0.3e-9, 30e-9, 400)
    gains = [path(device, omega, on_width, elements_before, [], coil)[0] for coil in coils]
    return coils[int(np.argmax(gains))]


def best(device, omega, before, after, widths=WIDTHS_UM):
    results = []
    for width in widths:
        coil = resonant_coil(device, omega, before, width)
        gain, s21 = path(device, omega, width, before, after, coil)
        results.append((gain, width, coil, s21))
    return max(results)


def noise_figure_db(gain, temp_c):
    return 10 * math.log10(1 + (1 / gain - 1) * (temp_c + 273.15) / T0)


def report(name, where, device, tables):
    omega = 2 * math.pi * FREQUENCY
    print(f"corner {name}: {where['process']} {where['vdd']} V {where['temp']} C")
    for key in ("ron_w_ohm_mm", "vth_on", "coff_ff_um", "csub_on_ff_um", "gsub_on_ms_mm", "csub_off_ff_um", "gsub_off_ms_mm"):
        print(f"  {key} = {device[key]:.4g}")
    print(f"  ron_csub_fs = {device['ron_w_ohm_mm'] * device['csub_on_ff_um']:.4g}")
    for kind, density, vgs, ratio in gmid_rows(tables):
        print(f"  gmid {kind} {density:g} uA/um: vgs {vgs:.3f} V, gm/id {ratio:.1f} 1/V")

    # bound: the on arm and the coil alone, blocks and off arms ideal
    gain, width, coil, _ = best(device, omega, [], [])
    bound = noise_figure_db(gain, where["temp"])
    print(f"  bound_loss_db = {-10 * math.log10(gain):.3f}")
    print(f"  bound_nf_db = {bound:.3f}")
    print(f"  bound_width_um = {width:g}")
    print(f"  bound_coil_nh = {coil * 1e9:.3f}")
    return bound


def modes(device, omega, rx_width, tx_width, sh_width, coil, temp_c):
    """rx noise figure and tx insertion loss of the lumped macro with its blocks and off arms."""
    coil_admittance = 1 / (1j * omega * coil) + 1 / (COIL_Q * omega * coil)
    shunt = abs(ladder([block(BLOCKS_PF["sh"], omega), *stack(sh_width, device, True, omega), block(BLOCKS_PF["sh"], omega)])[0, 1])

    # rx mode: off tx arm at the antenna, off shunt arm at rx
    tx_off = input_admittance([block(BLOCKS_PF["tx"], omega), *stack(tx_width, device, False, omega), block(BLOCKS_PF["tx"], omega)], Z0)
    sh_off = input_admittance([block(BLOCKS_PF["sh"], omega), *stack(sh_width, device, False, omega), block(BLOCKS_PF["sh"], omega)], 0)
    elements = [("shunt", coil_admittance), ("shunt", tx_off), block(BLOCKS_PF["rx"], omega), *stack(rx_width, device, True, omega),
                block(BLOCKS_PF["rx"], omega), ("shunt", sh_off)]
    s21, s22 = two_port(elements)
    rx_nf = noise_figure_db(abs(s21) ** 2 / (1 - abs(s22) ** 2), temp_c)

    # tx mode: off rx arm at the antenna, its far end held by the on shunt arm
    rx_off = input_admittance([block(BLOCKS_PF["rx"], omega), *stack(rx_width, device, False, omega)], 1 / (1 / Z0 + 1 / shunt))
    elements = [("shunt", coil_admittance), ("shunt", rx_off), block(BLOCKS_PF["tx"], omega), *stack(tx_width, device, True, omega),
                block(BLOCKS_PF["tx"], omega)]
    tx_il = -20 * math.log10(abs(two_port(elements)[0]))
    return rx_nf, tx_il, shunt


def choose(device, where):
    """widths and coil with the least sum of rx noise figure and tx loss, shunt arm from isolation."""
    omega = 2 * math.pi * FREQUENCY
    for sh_width in WIDTHS_UM:
        if modes(device, omega, 1000, 1000, sh_width, 5e-9, where["temp"])[2] <= SHUNT_LIMIT_OHM:
            break
    grid = np.arange(600.0, 2401.0, 100.0)
    coils = np.geomspace(1.5e-9, 12e-9, 40)
    found = None
    for rx_width in grid:
        for tx_width in grid:
            for coil in coils:
                rx_nf, tx_il, _ = modes(device, omega, rx_width, tx_width, sh_width, coil, where["temp"])
                if found is None or rx_nf + tx_il < found[0]:
                    found = (rx_nf + tx_il, rx_width, tx_width, coil, rx_nf, tx_il)
    _, rx_width, tx_width, coil, rx_nf, tx_il = found
    return {"rx_width_um": rx_width, "tx_width_um": tx_width, "sh_width_um": sh_width, "coil_nh": coil * 1e9,
            "rx_nf_db": rx_nf, "tx_il_db": tx_il}


def main(argv=None):
    parser = argparse.ArgumentParser(description="device figures, loss bound and arm widths at every locked corner")
    parser.add_argument("--corner", action="append", help="one corner; default every locked corner")
    args = parser.parse_args(argv)
    names = args.corner or [entry["name"] for entry in tomllib.loads(sim.LIMITS.read_text())["corner"]]
    worst = None
    for name in names:
        where = sim.corner(name)
        folder = sim.ROOT / "build" / "sizing" / name
        try:
            device, tables = measure(where, folder)
        except sim.SimError as error:
            sys.exit(f"error: {error}")
        bound = report(name, where, device, tables)
        chosen = choose(device, where)
        for key, value in chosen.items():
            print(f"  {key} = {value:.4g}")
        if worst is None or bound > worst[1]:
            worst = (name, bound)
    print(f"worst bound: {worst[1]:.3f} dB at {worst[0]}")


if __name__ == "__main__":
    main()
