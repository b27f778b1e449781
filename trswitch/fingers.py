"""Parallel fingers of an extracted netlist joined into one instance each, so that long transients stay short."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$", re.I)


class FingerError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    model_at = next((index for index, word in enumerate(words) if word.lower() in MOS), None)
    if model_at != 5:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    parameters = OrderedDict()
    for word in words[6:]:
        found = PARAMETER.match(word)
        if not found:
            raise FingerError(f"unreadable parameter {word!r} in: {line}")
        parameters[found[1].lower()] = found[2]
    if "m" in parameters:
        raise FingerError(f"an extracted finger already carries m: {line}")
    return name, drain, gate, source, bulk, model, parameters


def key(device):
    """Devices with the same key are the same finger between the same nets; drain and source may swap."""
    name, drain, gate, source, bulk, model, parameters = device
    missing = [side for side in ("ad", "pd", "as", "ps") if side not in parameters]
    if missing:
        raise FingerError(f"{name} has no {', '.join(missing)}, so its junctions cannot be matched")
    sides = {"d": (drain, parameters.get("ad"), parameters.get("pd")), "s": (source, parameters.get("as"), parameters.get("ps"))}
    first, second = sorted(sides.values(), key=lambda side: tuple(str(part) for part in side))
    rest = tuple((name, value) for name, value in parameters.items() if name not in ("ad", "pd", "as", "ps"))
    return model, gate, bulk, first, second, rest


def merged(text):
    """The netlist text with every group of identical parallel fingers written once with m."""
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line) if line[:1].lower() == "x" else None
        if device is None:
            out.append(line)
            continue
        found = key(device)
        if found not in groups:
            groups[found] = []
            order.append(found)
            out.append(found)
        groups[found].append(device)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, bulk, (drain, ad, pd), (source, area, perimeter), rest = item
            name = groups[item][0][0]
            parameters = [f"{name_}={value}" for name_, value in rest]
            sides = [f"ad={ad}", f"pd={pd}", f"as={area}", f"ps={perimeter}"]
            lines.append(" ".join([name, drain, gate, source, bulk, model, *sides, *parameters, f"m={len(groups[item])}"]))
        else:
            lines.append(item)
    lines.insert(1, "* parallel fingers joined into instances with m by trswitch.fingers")
    return "\n".join(lines) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m trswitch.fingers EXTRACTED MERGED")
    source, target = map(Path, argv)
    try:
        text, fingers, instances = merged(source.read_text())
    except (OSError, FingerError) as error:
        sys.exit(f"error: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source.name}: {fingers} fingers in {instances} instances")


if __name__ == "__main__":
    main()
