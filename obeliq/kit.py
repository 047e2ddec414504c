"""Kit standard cells as ngspice can read them.

The kit's cell netlists name their FinFETs M*, which ngspice hands to its own
MOS models; the BSIM-CMG OSDI models need device names that start with N.
"""

import os
import re
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"


def _blocks(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    return blocks


def _joined(block):
    return re.sub(r"\n\+", " ", block)


def _callees(block):
    names = []
    for line in _joined(block).splitlines():
        if line[:1].lower() == "x":
            names.append(line.split()[-1])
    return names


def _as_osdi(block):
    lines = []
    for line in _joined(block).splitlines():
        if line[:1] and line[0] in "Mm":
            line = "N" + line
            line = re.sub(r"\s[Ww]=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells(names, source=KIT_CELLS):
    """Subcircuits of the named kit cells and of every level below them."""
    text = Path(source).read_text()
    blocks = _blocks(text)
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise KeyError(f"{name} is not a cell of {source}")
        order.append(name)
        wanted.extend(_callees(blocks[name]))
    return "".join(_as_osdi(blocks[name]) for name in reversed(order))


def used(netlist_text):
    """Kit cells that a netlist instantiates."""
    return sorted(set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", netlist_text)))
