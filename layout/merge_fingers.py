"""Merge the parallel fingers of an extracted netlist into m-multiplied devices.

Magic writes every drawn finger as a device of its own, about 960 in the OTA, which makes each
ngspice run of the beamformer six to twenty times slower. Fingers with the same gate, bulk, model,
width and length between the same two nets are one device with m fingers: the kit's mismatch
model scales its sigma by 1/sqrt(m*w*l), and the junction areas are averaged over the fingers,
so the merged device has the same total area, perimeter, current and mismatch. Parasitic
capacitors, resistors and every other line pass through unchanged.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SUFFIX[match[2]]


def merge(text):
    """The netlist with parallel MOS fingers merged, and the number of devices before and after."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    for index, line in enumerate(lines):
        match = MOS.match(line)
        if not match:
            if line[:1] in ("X", "x") and re.search(r"\bsg13_\w*mos\b", line):
                raise NetlistError(f"unread device line: {line}")
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"device without w or l: {line}")
        if parameters.get("m", "1") not in ("1", "1.0"):
            raise NetlistError(f"device already multiplied: {line}")
        key = (frozenset((drain, source)), gate, bulk, model.lower(),
               number(parameters["w"]), number(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append((index, name, drain, gate, source, bulk, model, parameters))
    keep = {}
    for index, key in order:
        fingers = groups[key]
        _, name, drain, gate, source, bulk, model, parameters = fingers[0]
        merged = dict(parameters)
        for area in AREAS:
            if area in parameters:
                total = sum(number(finger[7][area]) for finger in fingers)
                merged[area] = f"{total / len(fingers):.6g}"
        merged["m"] = str(len(fingers))
        fields = " ".join(f"{key_}={value}" for key_, value in merged.items())
        keep[index] = f"{name} {drain} {gate} {source} {bulk} {model} {fields}"
    dropped = {finger[0] for fingers in groups.values() for finger in fingers[1:]}
    out = [keep.get(index, line) for index, line in enumerate(lines) if index not in dropped]
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 layout/merge_fingers.py IN.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"{source}: no such file")
    text, before, after = merge(source.read_text())
    if after == 0:
        sys.exit(f"{source}: no MOS devices")
    target.write_text(f"* merged from {source.name} by layout/merge_fingers.py: {before} fingers, {after} devices\n" + text)
    print(f"{target}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
