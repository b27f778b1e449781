import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
STANDIN = Path(__file__).parent / "cases" / "arm_standin.cir"


def run_bench(arm, folder, standin):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = (ROOT / "benches" / f"arm_{arm}.sp").read_text().splitlines()
    # the deck's include is relative to the project's root, and the run is not
    body = [line.replace(".include benches/", f".include {ROOT}/benches/") for line in body]
    cell = standin.replace("standin", f"trsw_arm_{arm}")
    (folder / "arm.sp").write_text("\n".join([title, ".param vdd=3.3", cell, *body]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([program, "-b", "arm.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("arm", ["rx", "tx", "sh"])
def test_series_element_without_the_shunts(tmp_path, arm):
    figures = run_bench(arm, tmp_path, STANDIN.read_text())
    reactance = 1 / (2 * math.pi * 2.4e9 * 20e-15)
    assert figures["ron_ohm"] == pytest.approx(13.0, rel=1e-4)
    assert figures["coff_ff"] == pytest.approx(20.0 * reactance**2 / (13.0**2 + reactance**2), rel=1e-4)


def test_reversed_arm_reads_the_same(tmp_path):
    reversed_standin = STANDIN.read_text().replace("rseries a mid", "rseries b mid").replace("cseries mid b", "cseries mid a")
    figures = run_bench("rx", tmp_path, reversed_standin)
    assert figures["ron_ohm"] == pytest.approx(13.0, rel=1e-4)
    assert figures["coff_ff"] == pytest.approx(20.0, rel=1e-3)


def test_missing_arm_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench("rx", tmp_path, "")
