import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from trswitch import logic, raw, view

CASES = logic.ROOT / "tests" / "cases"
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|bad real value", re.I | re.M)
OUTPUTS = ("tx_on", "rx_on", "boost_charge_n", "kick_charge_n", "boost", "kick")


def rtl_run(folder):
    """States and change pulses of rtl/trsw_ctrl.sv, the delay cells at their Liberty delay."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = folder / "ctrl_view_tb.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-s", "ctrl_view_tb", "-o", str(image),
               str(logic.RTL[0]), str(CASES / "ctrl_view_tb.sv"), *map(str, logic.kit_models())]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(image), f"+sdf={logic.DELAYS}"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    states = {int(index): bits for index, bits in re.findall(r"^state (\d+) ([01]{6})$", done.stdout, re.M)}
    # the first pulse comes from the unknown inputs before time 0
    pulses = [(float(start) * 1e-9, float(width) * 1e-9)
              for start, width in re.findall(r"^pulse (\S+) (\S+)$", done.stdout, re.M) if float(start) > 0]
    assert len(states) == 64, done.stdout
    return states, pulses


def view_run(folder):
    """The same states through the event-driven view at typical."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {logic.ROOT} )\n")
    shutil.copy(CASES / "ctrl_view.sp", folder / "ctrl_view.sp")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([program, "-b", "ctrl_view.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FAILED.search(log), log
    data = raw.read(folder / "ctrl_view.raw")[-1]
    time = data["time"]
    states = {}
    for index in range(64):
        at = np.searchsorted(time, (10 * index + 9) * 1e-9)
        states[index] = "".join("1" if data[f"v({name})"][at] > 0.6 else "0" for name in OUTPUTS)
    low = data["v(boost_charge_n)"] < 0.6
    falls = np.flatnonzero(low[1:] & ~low[:-1]) + 1
    rises = np.flatnonzero(~low[1:] & low[:-1]) + 1
    pulses = [(time[fall], time[rise] - time[fall]) for fall, rise in zip(falls, rises)]
    return states, pulses


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The RTL and the view through the same states, run once for the module's tests."""
    folder = tmp_path_factory.mktemp("ctrl_view")
    return rtl_run(folder), view_run(folder)


def test_view_states_match_the_rtl(runs):
    (rtl_states, _), (view_states, _) = runs
    wrong = {index: (rtl_states[index], view_states[index]) for index in range(64) if rtl_states[index] != view_states[index]}
    assert not wrong


def test_view_change_pulse_matches_the_rtl(runs):
    (_, rtl_pulses), (_, view_pulses) = runs
    assert len(rtl_pulses) == len(view_pulses) >= 5
    for (rtl_start, rtl_width), (view_start, view_width) in zip(rtl_pulses, view_pulses):
        assert view_start == pytest.approx(rtl_start, abs=1e-9)
        # the view carries the flow's netlist in the macro at typical, the RTL the Liberty delay of its cells
        assert view_width == pytest.approx(rtl_width, rel=0.1)


def test_view_delays_from_a_delay_bench():
    figures = {"rise_tx_ns": 0.27, "fall_tx_ns": 0.27, "rise_rx_ns": 0.21, "fall_rx_ns": 0.23,
               "rise_tx_late_ns": 1.93, "fall_tx_late_ns": 1.98, "rise_rx_late_ns": 1.92, "fall_rx_late_ns": 1.88,
               "rise_fire_ns": 0.44, "fall_fire_ns": 0.50, "rise_fire_end_ns": 2.34, "fall_fire_end_ns": 2.37,
               "rise_boost_ns": 0.53, "fall_boost_ns": 0.59, "rise_kick_ns": 0.47, "fall_kick_ns": 0.53,
               "rise_window_ns": 0.46, "fall_window_ns": 0.52, "rise_boost_end_ns": 0.35, "fall_boost_end_ns": 0.35,
               "rise_window_end_ns": 0.31, "fall_window_end_ns": 0.31, "kick_end_ns": 0.27}
    for output in view.OUTPUTS:
        figures[f"{output}_rise_edge_ns"] = 0.08
        figures[f"{output}_fall_edge_ns"] = 0.04
    table = view.delays(figures)
    # the tx_on buffer: 270 ps less two gates and half of a 100 ps ramp
    assert table["tx_rise"] == pytest.approx(270 - 2 - 50)
    assert table["tx_fall"] == pytest.approx(270 - 2 - 25)
    # rx rises after a fall of mode, and its late copy too
    assert table["rx_rise"] == pytest.approx(230 - 2 - 50)
    assert table["rx_late_rise"] == pytest.approx(1880 - 2)
    assert table["boost_charge_rise"] == pytest.approx((2340 - 1930 + 2370 - 1980) / 2 - 2 - 50)
    assert table["tx_rise_edge"] == pytest.approx(100)
    del figures["kick_end_ns"]
    with pytest.raises(view.ViewError, match="kick_end_ns"):
        view.delays(figures)
    figures["kick_end_ns"] = 0.02
    with pytest.raises(view.ViewError, match="kick_fall"):
        view.delays(figures)


def test_view_table_measured_on_the_committed_netlist():
    assert view.table_digest() == view.netlist_digest(), "spice/trsw_ctrl.sp changed: run make view"
