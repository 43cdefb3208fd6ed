#!/usr/bin/env python3
"""Collapses the parallel fingers of an extracted netlist into one instance each.

Magic extracts every finger as its own transistor. With capacitance-only
extraction, fingers of one size on the same four nets see the same
parasitics, so one finger with m set to their count, and the mean junction
areas, is the same circuit at nominal devices, and a two-tone run takes a
third of the time.

The fingers keep nf=1 and their own width. The kit's ff and ss corners move
a device with nf=100 by 6 to 8% against the same 100 fingers apart, so
folding them into nf would not be the extracted circuit. Copies made with m
share one mismatch draw, so the result is for runs without mismatch samples.
"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The netlist holds a line that this script cannot merge safely."""


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def single_finger(line):
    """A kit transistor of one finger with only w, l and junction sizes, so safe to merge.

    Anything else (nf above 1, m, an inline comment) is kept as it is.
    """
    match = DEVICE.match(line)
    if not match or "$" in line or ";" in line:
        return False
    parameters = dict(PARAMETER.findall(match.group(6)))
    if set(parameters) - set(AREAS) - {"w", "l", "nf"}:
        return False
    return value(parameters.get("nf", "1")) == 1


def merge_devices(lines, first_number):
    """Merged device lines of one subcircuit body, in first-seen order."""
    groups = {}
    for number, line in lines:
        drain, gate, source, body, model, rest = DEVICE.match(line).groups()
        parameters = dict(PARAMETER.findall(rest))
        missing = [name for name in AREAS + ("w", "l") if name not in parameters]
        if missing:
            raise NetlistError(f"line {number}: no {', '.join(missing)}")
        unknown = sorted(set(parameters) - set(AREAS) - {"w", "l", "nf"})
        if unknown or value(parameters.get("nf", "1")) != 1:
            raise NetlistError(f"line {number}: not a single finger ({unknown or 'nf'})")

        # A finger drawn the other way round has drain and source swapped
        # with their areas, which is the same device.
        ends = tuple(sorted((drain, source)))
        key = (model, parameters["w"], parameters["l"], gate, body, ends)
        group = groups.setdefault(key, {"drain": ends[0], "source": ends[1], "count": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        flipped = drain != group["drain"]
        group["count"] += 1
        group["ad"] += value(parameters["as" if flipped else "ad"])
        group["as"] += value(parameters["ad" if flipped else "as"])
        group["pd"] += value(parameters["ps" if flipped else "pd"])
        group["ps"] += value(parameters["pd" if flipped else "ps"])

    merged = []
    for index, (key, group) in enumerate(groups.items(), first_number):
        model, width, length, gate, body, _ = key
        count = group["count"]
        areas = " ".join(f"{name}={group[name] / count:.6g}" for name in AREAS)
        multiplier = f" m={count}" if count > 1 else ""
        merged.append(f"XF{index} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"w={width} l={length} {areas}{multiplier}\n")
    return merged


def rewrite(text, source_name):
    out = [f"* parallel fingers collapsed by spice/merge_fingers.py from {source_name}\n"]
    devices = []
    inside = False
    count = 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: subcircuit inside a subcircuit")
            inside, devices = True, []
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            merged = merge_devices(devices, count)
            count += len(merged)
            out.extend(merged)
            inside = False
        elif single_finger(line):
            if not inside:
                raise NetlistError(f"line {number}: transistor outside a subcircuit")
            devices.append((number, line))
            continue
        out.append(line)
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    return "".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = rewrite(args.netlist.read_text(), args.netlist.name)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
