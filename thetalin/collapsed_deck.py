"""Runs a bench deck on the sign-off netlist with the drawn blocks' fingers collapsed.

The chip bench's 1.9 us transient did not finish in 30 minutes with the drawn
core finger by finger. Collapsed (spice/merge_fingers.py) it is the same
circuit at nominal devices, so this command bench runs the deck on that copy.
The deck prints its figures as usual, and they are passed on.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from thetalin import twotone

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s*$")


def build_deck(deck, header, netlist, root):
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise twotone.SimulationError(f"{deck} has no title line")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {Path(header).resolve()}",
                      f".include {Path(netlist).resolve()}", *body]) + "\n"


def renamed_top(path, name):
    """A top-level netlist with its thetalin subcircuit renamed, so that a deck can hold both."""
    lines = Path(path).read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "thetalin"]]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "thetalin"]]
    if len(heads) != 1 or len(ends) != 1:
        raise twotone.SimulationError(f"{path} does not hold exactly one thetalin subcircuit")
    lines[heads[0]] = " ".join([".subckt", name, *lines[heads[0]].split()[2:]])
    lines[ends[0]] = f".ends {name}"
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="bench deck, written as for signoff (cells by name, {vdd}, $ROOT)")
    parser.add_argument("--reference", type=Path, metavar="TOP",
                        help="also write thetalin_reference.spice, this top level renamed thetalin_reference, "
                             "for the deck to include")
    args = parser.parse_args(argv)

    header, netlist, _ = twotone.signoff_setup()
    folder = os.environ.get("SIGNOFF_DIR")
    if header is None or netlist is None or not folder:
        raise twotone.SimulationError("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder = Path(folder) / Path(args.deck).stem
    folder.mkdir(parents=True, exist_ok=True)

    collapsed = twotone.collapsed_netlist(netlist, folder)
    if args.reference:
        (folder / "thetalin_reference.spice").write_text(renamed_top(args.reference, "thetalin_reference"))
    (folder / "deck.sp").write_text(build_deck(args.deck, header, collapsed, twotone.ROOT))
    twotone.write_spiceinit(folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        # ngspice reads $ROOT in the nested includes from the environment
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "ROOT": str(twotone.ROOT)}).returncode
    text = log.read_text(errors="replace")
    # ngspice only warns when a line names a vector that is missing, and goes on
    if status != 0 or "Error" in text or "aborted" in text or "checkvalid" in text:
        raise twotone.SimulationError(f"ngspice failed (exit {status}), see {log}")

    for line in text.splitlines():
        if FIGURE.match(line):
            print(line.strip())
        elif line.startswith(f"{Path(args.deck).stem}:"):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
