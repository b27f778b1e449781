import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import raw, sim
from ..measure.error import MeasureError
from . import decks

SOURCE = decks.ROOT / "model" / "trsw_model.va"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def compile_model(folder):
    """OpenVAF for a generic target, because a build for the local CPU may not run on another host."""
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on PATH")
    target = Path(folder) / "trsw_model.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(SOURCE), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise MeasureError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-600:]}")
    return target


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(folder, [compile_model(folder)])
    return folder


def ngspice(folder, name, text):
    """Runs one deck in the folder and returns its log."""
    folder = Path(folder)
    (folder / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    found = sim.ERROR.search(log)
    if done.returncode or found:
        raise MeasureError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); "
                           f"see {folder / Path(name).stem}.log")
    return log


def figure(log, name):
    values = [float(value) for key, value in FIGURE.findall(log) if key == name]
    if len(values) != 1:
        raise MeasureError(f"expected one '{name} = value' line, found {len(values)}")
    return values[0]


def plot(folder, name):
    return raw.read(Path(folder) / name)[-1]
