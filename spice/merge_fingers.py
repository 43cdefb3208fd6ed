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

Series stacks with a private middle node (the DAC's cascoded units) are
collapsed too. Units of the same devices on the same outer nets sit at the
same middle voltage at nominal devices, so their middle nodes are joined
first, with the parasitic capacitance of each, and the fingers then merge.
Capacitors between the same two nets are summed. On the DAC this leaves 43
of 219 transistors, and a two-tone run at tt went from 59 s to 10 s with
the tones and IM3 unchanged to 1e-7 dB.
"""

import argparse
import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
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


def join_middle_nodes(lines, ports):
    """Device and capacitor lines with equivalent private stack nodes joined.

    A private node is an internal net that is the drain or source of exactly
    two single fingers and of nothing else but capacitors. Nodes whose two
    devices match in model, size, gate, body and far end are the same node
    of identical units, and take the name of the first one.
    """
    uses = {}
    for number, line in lines:
        match = DEVICE.match(line)
        if match and single_finger(line):
            drain, gate, source, body, model, rest = match.groups()
            parameters = dict(PARAMETER.findall(rest))
            for role, net in (("drain", drain), ("source", source)):
                far = source if role == "drain" else drain
                uses.setdefault(net, []).append(
                    ("end", (model, parameters.get("w"), parameters.get("l"), gate, body, far)))
            uses.setdefault(gate, []).append(("other", None))
            uses.setdefault(body, []).append(("other", None))
        elif match:
            for net in match.groups()[:4]:
                uses.setdefault(net, []).append(("other", None))
        elif not CAPACITOR.match(line):
            # any other element (a resistor, say) keeps its nets out of the stacks
            for net in [field for field in line.split()[1:] if "=" not in field]:
                uses.setdefault(net, []).append(("other", None))

    private = {net for net, items in uses.items()
               if net not in ports and len(items) == 2 and all(kind == "end" for kind, _ in items)}
    names = {}
    first = {}
    for net in [net for net in uses if net in private]:
        ends = [description for _, description in uses[net]]
        if any(description[5] in private for description in ends):
            continue
        if ends[0][5] == ends[1][5]:
            continue
        key = tuple(sorted(ends))
        names[net] = first.setdefault(key, net)

    joined = []
    for number, line in lines:
        fields = line.split()
        device = DEVICE.match(line)
        capacitor = CAPACITOR.match(line)
        if device:
            fields[1:5] = [names.get(net, net) for net in fields[1:5]]
        elif capacitor:
            fields[1:3] = [names.get(net, net) for net in fields[1:3]]
            if fields[1] == fields[2]:
                continue
        elif any(field in names for field in fields):
            raise NetlistError(f"line {number}: a stack node is used by an element that is not a transistor or capacitor")
        else:
            joined.append((number, line))
            continue
        joined.append((number, " ".join(fields) + "\n"))
    return joined


def sum_capacitors(lines):
    """Lines with the capacitors between the same two nets summed into the first of them."""
    groups = {}
    kept = []
    for number, line in lines:
        match = CAPACITOR.match(line)
        if not match:
            kept.append((number, line))
            continue
        first, second, farads = match.groups()
        try:
            farads = value(farads)
        except ValueError:
            raise NetlistError(f"line {number}: capacitor value {farads!r} is not a number") from None
        ends = tuple(sorted((first, second)))
        if ends not in groups:
            groups[ends] = {"index": len(kept), "lines": [], "farads": 0.0}
            kept.append(None)
        groups[ends]["lines"].append((number, line))
        groups[ends]["farads"] += farads

    for (first, second), group in groups.items():
        number, line = group["lines"][0]
        if len(group["lines"]) > 1:
            line = f"{line.split()[0]} {first} {second} {group['farads']:.6g}\n"
        kept[group["index"]] = (number, line)
    return kept


def rewrite(text, source_name):
    out = [f"* parallel fingers collapsed by spice/merge_fingers.py from {source_name}\n"]
    body = None
    ports = set()
    count = 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if body is not None:
                raise NetlistError(f"line {number}: subcircuit inside a subcircuit")
            body, ports = [], set(line.split()[2:])
            out.append(line)
        elif lowered.startswith(".ends"):
            if body is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            joined = sum_capacitors(join_middle_nodes(body, ports))
            devices = [(n, text_line) for n, text_line in joined if single_finger(text_line)]
            out.extend(text_line for _, text_line in joined if not single_finger(text_line))
            merged = merge_devices(devices, count)
            count += len(merged)
            out.extend(merged)
            out.append(line)
            body = None
        elif body is not None:
            body.append((number, line))
        elif single_finger(line):
            raise NetlistError(f"line {number}: transistor outside a subcircuit")
        else:
            out.append(line)
    if body is not None:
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
