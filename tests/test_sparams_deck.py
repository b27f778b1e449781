import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

FREQUENCY = 2.4e9
VDD = 3.3


def harness_coil():
    """The coil inductance that benches/harness.sp sets, in henry."""
    found = re.search(r"^\.param lcoil=([0-9.]+)n\s*$", (ROOT / "benches" / "harness.sp").read_text(), re.M)
    assert found, "benches/harness.sp sets no lcoil in nH"
    return float(found[1]) * 1e-9


def stub_voltages(driven):
    """Node voltages of the stub top with the harness's coil and ports, 2 V emf at one port."""
    omega = 2 * np.pi * FREQUENCY
    inductance = harness_coil()
    coil_resistance = 2 * 3.14159265 * FREQUENCY * inductance / 10
    nodes = ["ant", "tx", "rx", "rx_series", "coil"]
    index = {name: number for number, name in enumerate(nodes)}
    admittance = np.zeros((len(nodes), len(nodes)), complex)

    def branch(first, second, value):
        for node, other, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if node is not None and other is not None:
                admittance[index[node], index[other]] += sign * value

    branch("ant", "tx", 1 / 8)
    branch("ant", "rx_series", 1j * omega * 1e-12)
    branch("rx_series", "rx", 1 / 15)
    branch("rx", None, 1 / 30 + 1j * omega * 1.5e-12)
    branch("ant", None, 1j * omega * 1e-12)
    branch("ant", "coil", 1 / (1j * omega * inductance))
    branch("coil", None, 1 / coil_resistance)
    for port in ("ant", "tx", "rx"):
        branch(port, None, 1 / 50)
    current = np.zeros(len(nodes), complex)
    current[index[driven]] = 2 / 50
    voltage = np.linalg.solve(admittance, current)
    return {name: voltage[index[name]] for name in nodes}


def expected_figures():
    def loss(value):
        return -20 * np.log10(abs(value))

    from_tx, from_ant, from_rx = (stub_voltages(port) for port in ("tx", "ant", "rx"))
    figures = {
        "tx_il_db": loss(from_tx["ant"]),
        "tx_tx_rl_db": loss(from_tx["tx"] - 1),
        "tx_iso_db": loss(from_ant["rx"]),
        "ant_rl_tx_db": loss(from_ant["ant"] - 1),
        "rx_il_db": loss(from_ant["rx"]),
        "ant_rl_rx_db": loss(from_ant["ant"] - 1),
        "rx_rx_rl_db": loss(from_rx["rx"] - 1),
        "rx_iso_tx_db": loss(from_ant["tx"]),
        "vhalf_v": VDD / 2,
    }
    figures["ant_rl_db"] = min(figures["ant_rl_tx_db"], figures["ant_rl_rx_db"])
    return figures


def run_stub(folder, deck, empty=()):
    """Runs a macro deck against the stub top in folder and returns its log."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    for name in ("spice", "benches"):
        (folder / name).mkdir(exist_ok=True)
    shutil.copy(CASES / "sparams_stub_top.sp", folder / "spice" / "trsw_top.sp")
    shutil.copy(ROOT / "benches" / "harness.sp", folder / "benches" / "harness.sp")
    for name in ("sg13g2_stdcell.spice", "spice/trsw_core.sp", *empty):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    lines = (ROOT / deck).read_text().splitlines()
    params = [f".param vdd={VDD}", ".param vddl=1.2", ".param speed=0"]
    (folder / "run.sp").write_text("\n".join([lines[0], *params, *lines[1:]]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FAILED.search(log), log
    return log


def run_sparams(folder):
    return {name: float(value) for name, value in FIGURE.findall(run_stub(folder, "benches/sparams.sp"))}


def test_sparams_deck_reads_the_stub(tmp_path):
    figures = run_sparams(tmp_path)
    expected = expected_figures()
    assert expected["rx_rx_rl_db"] < 6, "the stub must mismatch the rx port clearly"
    for name, value in expected.items():
        assert name in figures, f"{name} not printed"
        assert figures[name] == pytest.approx(value, abs=0.01), name
