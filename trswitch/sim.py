"""Run one ngspice deck at one corner, outside signoff, for design work and make targets."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "trswitch.limits.toml"
CONFIG = ROOT / "signoff" / "trswitch.toml"

# short names for make sim; supply and temperature can be overridden
PROCESS = {"typical": ("tt", "typ", 3.3, 27, 1.2), "slow": ("ss", "wcs", 3.0, 27, 1.08), "fast": ("ff", "bcs", 3.6, 27, 1.32)}

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to open input file|no such command|unknown subckt|could not find a valid modelname", re.I | re.M)


class SimError(RuntimeError):
    pass


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimError("PDK_ROOT must hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def corner(name, vdd=None, temp=None):
    """process, passives, vdd, temp and vddl of a locked corner or of a short name."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name in corners:
        entry = corners[name]
        values = [entry["process"], entry.get("res", "typ"), entry["vdd"], entry["temp"], entry["params"]["vddl"]]
    elif name in PROCESS:
        values = list(PROCESS[name])
    else:
        raise SimError(f"unknown corner {name}: one of {', '.join([*corners, *PROCESS])}")
    if vdd is not None:
        values[2] = float(vdd)
    if temp is not None:
        values[3] = float(temp)
    return dict(zip(("process", "passive", "vdd", "temp", "vddl"), values))


def header(where, params, seed=None):
    models = pdk() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed else ""
    process, passive = where["process"], where["passive"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {models}/cornerMOShv.lib mos_{process}{end}",
             f".lib {models}/cornerRES.lib res_{passive}{end}",
             f".lib {models}/cornerCAP.lib cap_{passive}{end}",
             f".lib {models}/cornerHBT.lib hbt_{passive}{end}",
             f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".option seed={seed or 1} reltol=1e-4 method=gear noopiter",
             f".temp {where['temp']}",
             f".param vdd={where['vdd']}",
             f".param vddl={where['vddl']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return lines


def spiceinit(folder, extra=()):
    kit = pdk()
    osdi = [*sorted((kit / "libs.tech" / "ngspice" / "osdi").glob("*.osdi")), *extra]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *[f"osdi {path}" for path in osdi],
             f"setcs sourcepath = ( $sourcepath {ROOT} {kit}/libs.ref/sg13g2_stdcell/spice )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_entry(name):
    if not CONFIG.exists():
        return None
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry["name"] == name:
            return entry
    return None


def cells(lines, extracted=False):
    """The leaf cells that signoff would supply, for a deck that does not include them itself,
    with the drawn cells from their extracted netlists if asked."""
    if not CONFIG.exists():
        return []
    config = tomllib.loads(CONFIG.read_text())
    library = config.get("library", {})
    pattern = library.get("schematic", "spice/{cell}.sp")
    drawn = {entry["name"]: entry["extracted"] for entry in config.get("cell", []) if "extracted" in entry}
    includes = []
    for cell in library.get("cells", []):
        path = pattern.format(cell=cell)
        given = [path] + ([drawn[cell]] if cell in drawn else [])
        if any(line.lower().startswith(".include") and any(name in line for name in given) for line in lines):
            continue
        if extracted and cell in drawn:
            path = drawn[cell]
            if not (ROOT / path).exists():
                raise SimError(f"{path} is missing: run make layout, or simulate the schematics")
        includes.append(f".include {ROOT / path}")
    return includes


def run(deck, where, params=None, folder=None, seed=None, post=None, quiet=False, extracted=False):
    """Runs the deck in its own folder and returns what it and its post script printed."""
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.exists():
        raise SimError(f"no deck {deck}")
    params = dict(params or {})
    folder = Path(folder or ROOT / "build" / "sim" / f"{deck.stem}_{where['process']}_{where['temp']:g}C")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    lines = deck.read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], *header(where, params, seed), *cells(lines, extracted), *lines[1:]]) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(where["vdd"]), SIGNOFF_TEMP=str(where["temp"]), SIGNOFF_PROCESS=where["process"],
               SIGNOFF_VDDL=str(where["vddl"]), **{f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode or found:
        raise SimError(f"{deck.name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder}/run.log")
    if post:
        done = subprocess.run(shlex.split(post), cwd=ROOT, env=env, capture_output=True, text=True)
        log += done.stdout
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise SimError(f"{post}: exit {done.returncode}: {done.stderr.strip()[-400:]}")
    figures = [line for line in log.splitlines() if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$", line)]
    if not quiet:
        print("\n".join(figures))
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench at one corner")
    parser.add_argument("bench", help="bench name from signoff/trswitch.toml, or a deck path")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--folder")
    parser.add_argument("--schematic", action="store_true", help="the arm schematics in place of their extracted netlists")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    entry = bench_entry(args.bench)
    deck, post = (entry.get("deck"), entry.get("post")) if entry else (args.bench, None)
    where = corner(args.corner, args.vdd, args.temp)
    try:
        run(deck, where, params, args.folder, args.seed, post, extracted=not args.schematic)
    except SimError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
