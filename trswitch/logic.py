"""Icarus run of the control logic's self-checking testbench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "trsw_ctrl.sv"]
BENCH = ROOT / "rtl" / "tb" / "trsw_ctrl_tb.sv"
DELAYS = ROOT / "rtl" / "tb" / "trsw_ctrl_delay.sdf"
TOP = "trsw_ctrl_tb"
COUNTS = ("mismatches", "reset_unknowns")

# the kit's Verilog models carry specify blocks and timing checks that Icarus only half supports
KIT_NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported|warning: Timing checks are not supported")


class LogicError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    if not root or not all(path.is_file() for path in models):
        raise LogicError("PDK_ROOT must hold the ihp-sg13g2 standard-cell Verilog models")
    return models


def failures(log):
    """The testbench's mismatches plus reset unknowns, each of whose summary lines must be present once."""
    total = 0
    for name in COUNTS:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise LogicError(f"the testbench printed {len(found)} '{name} = N' lines, not one")
        if not re.fullmatch(r"\d+", found[0]):
            raise LogicError(f"unreadable count '{name} = {found[0]}'")
        total += int(found[0])
    return total


def simulate(sources, folder, top=TOP):
    """Compiles and runs the testbench around the given design sources and returns the failure count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    # specify is on so that the delay cells take their delays from the SDF file
    command = ["iverilog", "-g2012", "-gspecify", "-s", top, "-o", str(image),
               *map(str, sources), str(BENCH), *map(str, kit_models())]
    compiled = subprocess.run(command, capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if not KIT_NOISE.search(line)]
    (folder / "compile.log").write_text("\n".join(messages) + "\n")
    if compiled.returncode or not image.is_file():
        raise LogicError("iverilog failed: " + " / ".join(messages[-5:]))

    done = subprocess.run(["vvp", "-n", str(image), f"+sdf={DELAYS}"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    annotation = re.search(r"^SDF (ERROR|WARNING).*$", log, re.M)
    if annotation:
        raise LogicError(f"the delay cells were not annotated: {annotation[0]}")
    count = failures(log)
    # $fatal ends a failing run with exit 1, so only that pairing of exit code and count is accepted
    if (done.returncode != 0) != (count > 0):
        raise LogicError(f"vvp exited {done.returncode} with {count} failures; see {folder / 'run.log'}")
    return count, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the control logic testbench in Icarus")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("sources", nargs="*", help="design sources in place of the RTL, such as a gate netlist")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        count, log = simulate(args.sources or RTL, folder)
    except LogicError as error:
        sys.exit(f"error: {error}")
    for line in log.splitlines():
        if line.startswith(("mismatch at", "unknown output", "wrong output")):
            print(line)
    print(f"failures = {count}")


if __name__ == "__main__":
    main()
