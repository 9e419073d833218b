#!/usr/bin/env python3
"""Write the LVS netlist of a cell from its simulation schematic.

The schematics in spice/ are what the benches simulate before a block is drawn, so they carry
estimated wire loads, named Cest_*, that a layout never holds as devices: the drawn wiring
replaces them, and the extraction gives its capacitance back. This writes the same subcircuits
with every Cest_* element left out, as a schematic tool's LVS netlisting leaves out the elements
so marked. Nothing else is changed: any other element, an ideal one included, stays for the
match to judge.

usage: lvs_netlist.py OUT.sp IN.sp [IN.sp ...]   (the subcircuits of all inputs, in order)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notac.netlist import NetlistError, logical_lines  # noqa: E402


def convert(text):
    """The LVS form of every subcircuit in text; raises NetlistError on a garbled netlist."""
    lines = logical_lines(text)
    out, body, head = [], None, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if body is not None:
                raise NetlistError(f".subckt inside .subckt: {line}")
            parts = line.split()
            if len(parts) < 3:
                raise NetlistError(f"subcircuit without ports: {line}")
            head, body = line, []
        elif low.startswith(".ends"):
            if body is None:
                raise NetlistError(".ends without .subckt")
            out.extend(_convert_subckt(head, body))
            body, head = None, None
        elif body is not None:
            body.append(line)
        elif low.startswith((".include", ".lib", ".param", ".end", ".option")):
            continue
        else:
            raise NetlistError(f"element outside a subcircuit: {line}")
    if body is not None:
        raise NetlistError(f"subcircuit not closed: {head}")
    if not out:
        raise NetlistError("no subcircuit found")
    return "\n".join(out) + "\n"


def _convert_subckt(head, body):
    name = head.split()[1]
    out = [head]
    out += [line for line in body if not line.split()[0].lower().startswith("cest_")]
    out.append(f".ends {name}")
    return out


def main(argv):
    if len(argv) < 3:
        sys.stderr.write(__doc__)
        return 2
    text = ""
    for path in argv[2:]:
        with open(path) as fh:
            text += fh.read() + "\n"
    try:
        res = convert(text)
    except NetlistError as exc:
        sys.stderr.write(f"lvs_netlist: {exc}\n")
        return 1
    with open(argv[1], "w") as fh:
        fh.write("* LVS netlist written by tools/lvs_netlist.py from " + " ".join(argv[2:]) +
                 ": estimated wire loads (Cest_*) left out\n")
        fh.write(res)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
