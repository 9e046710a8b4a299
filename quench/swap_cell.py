"""Writes a copy of a netlist with one subcircuit replaced by another file's, such as an extracted block cell."""

import argparse
import re
import sys
from pathlib import Path


class SwapError(Exception):
    pass


def subcircuit(text, name, where):
    """The span of `.subckt NAME` to its `.ends` in text, continuation lines included."""
    head = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.I | re.M)
    found = list(head.finditer(text))
    if not found:
        raise SwapError(f"{where} has no .subckt {name}")
    if len(found) > 1:
        raise SwapError(f"{where} defines .subckt {name} {len(found)} times")
    end = re.compile(r"^\.ends\b.*$", re.I | re.M).search(text, found[0].end())
    if end is None:
        raise SwapError(f"{where}: .subckt {name} has no .ends")
    nested = re.compile(r"^\.subckt\s", re.I | re.M).search(text, found[0].end(), end.start())
    if nested:
        raise SwapError(f"{where}: .subckt {name} reaches another .subckt before its .ends")
    return found[0].start(), end.end()


def ports(text, span):
    head = re.sub(r"\n\+", " ", text[span[0]:span[1]]).splitlines()[0]
    return [word.lower() for word in head.split()[2:] if "=" not in word]


def swap(netlist, name, replacement):
    """The netlist with .subckt NAME taken from the replacement text, whose ports must be the same."""
    old = subcircuit(netlist, name, "the netlist")
    new = subcircuit(replacement, name, "the replacement")
    if ports(netlist, old) != ports(replacement, new):
        raise SwapError(f".subckt {name} has ports {' '.join(ports(netlist, old))} in the netlist "
                        f"but {' '.join(ports(replacement, new))} in the replacement")
    return netlist[:old[0]] + replacement[new[0]:new[1]] + netlist[old[1]:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.swap_cell", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("replacement")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        texts = []
        for path in (arguments.netlist, arguments.replacement):
            if not Path(path).is_file():
                raise SwapError(f"no file {path}")
            texts.append(Path(path).read_text())
        Path(arguments.out).write_text(swap(texts[0], arguments.cell, texts[1]))
    except SwapError as error:
        print(f"swap_cell: {error}", file=sys.stderr)
        return 1
    print(f"swap_cell: wrote {arguments.out} with {arguments.cell} from {arguments.replacement}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
