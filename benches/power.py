"""Supply power by block of the whole transistor deck, locked at 4 GHz.

    python3 benches/power.py [FOLDER] [--run NAME]
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from block_figures import operating_point  # noqa: E402
from loop import commit  # noqa: E402
from settling import start_state  # noqa: E402
from obeliq import kit, measure, spice  # noqa: E402

SUPPLY = "vdd"
RUN_NS = 60.0
WINDOW_NS = 32.0
TOLERANCE = 0.01


def logical_lines(text):
    """Lines of a netlist with their '+' continuations, as lists of physical lines."""
    grouped = []
    for line in text.splitlines():
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def port_lists(text):
    """Port names of every subcircuit that a netlist text defines, in lower case."""
    ports = {}
    for group in logical_lines(text):
        words = " ".join(line.lstrip("+") for line in group).split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {group[0]!r}")
            names = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                names.append(word.lower())
            ports[words[1].lower()] = names
    return ports


def separate_supplies(top, ports, supply=SUPPLY):
    """Top-level text with each instance's supply pin on a net of its own (vdd_<instance>).

    Returns the new text and the instances in netlist order. Only the supply
    pin of each instance changes. Every element of the top that touches the
    supply must be an instance with exactly one supply pin, because any other
    path would draw current that no block's ammeter sees.
    """
    groups = logical_lines(top)
    heads = [index for index, group in enumerate(groups) if group[0].split()[:1]
             and group[0].split()[0].lower() == ".subckt"]
    ends = [index for index, group in enumerate(groups) if group[0].split()[:1]
            and group[0].split()[0].lower() == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError(f"the top level must be one subcircuit, found {len(heads)} .subckt and {len(ends)} .ends")
    header = " ".join(line.lstrip("+") for line in groups[heads[0]]).split()
    if supply not in (word.lower() for word in header[2:]):
        raise ValueError(f"the top level {header[1]} has no {supply} port")

    lines, instances = [], []
    for index, group in enumerate(groups):
        words = " ".join(line.lstrip("+") for line in group).split()
        inside = heads[0] < index < ends[0]
        if not inside or not words or words[0][0] in "*.;":
            lines.extend(group)
            continue
        name = words[0]
        if name[0].lower() != "x":
            if supply in (word.lower() for word in words[1:]):
                raise ValueError(f"{name} joins {supply} outside a block: {' '.join(words)}")
            lines.extend(group)
            continue

        tokens = words[1:]
        cut = next((position for position, word in enumerate(tokens)
                    if "=" in word or word.lower() == "params:"), len(tokens))
        if cut < 2:
            raise ValueError(f"{name}: no nodes and subcircuit name")
        nodes, cell, rest = tokens[:cut - 1], tokens[cut - 1].lower(), tokens[cut:]
        if cell not in ports:
            raise ValueError(f"{name}: no port list for subcircuit {cell}")
        if len(nodes) != len(ports[cell]):
            raise ValueError(f"{name}: {len(nodes)} nodes against {len(ports[cell])} ports of {cell}")
        if supply not in ports[cell]:
            raise ValueError(f"{name}: {cell} has no {supply} pin")
        pin = ports[cell].index(supply)
        on_supply = [position for position, node in enumerate(nodes) if node.lower() == supply]
        if on_supply != [pin]:
            raise ValueError(f"{name}: {supply} is on pins {on_supply} of {cell}, not only on its {supply} pin {pin}")
        if name.lower() in (known.lower() for known in instances):
            raise ValueError(f"instance {name} appears twice")
        nodes[pin] = f"{supply}_{name}"
        lines.append(" ".join([name] + nodes + [tokens[cut - 1]] + rest))
        instances.append(name)

    if not instances:
        raise ValueError(f"no instance of the top level uses {supply}")
    return "\n".join(lines) + "\n", instances


def ammeters(text, instances, supply=SUPPLY):
    """0 V sources from the supply to each instance's own net, placed before the top's .ends."""
    sources = [f"v{name} {supply}_{name} {supply} 0" for name in instances]
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} .ends lines, not one")
    block = ["", "* supply ammeters"] + sources
    return "\n".join(lines[:ends[0]] + block + lines[ends[0]:]) + "\n"


def block_powers(time, currents, supply_current, vdd, start, stop, tolerance=TOLERANCE):
    """Mean power of each block and of the supply source over start..stop, in W.

    Every current is a source's branch current, negative while it delivers.
    The blocks must add up to the supply within tolerance.
    """
    if not currents:
        raise ValueError("no block currents")
    powers = {name: measure.average_power(time, current, vdd, start, stop) for name, current in currents.items()}
    supply = measure.average_power(time, supply_current, vdd, start, stop)
    total = sum(powers.values())
    if abs(total - supply) > tolerance * supply:
        raise ValueError(f"the blocks add up to {total * 1e3:.4f} mW against {supply * 1e3:.4f} mW "
                         f"from the {SUPPLY} source, more than {tolerance:.0%} apart")
    return powers, total, supply


def read_currents(path, instances):
    """Time, the supply current and each instance's current from the bench's wrdata file."""
    time, columns = spice.wrdata(path)
    if len(columns) != len(instances) + 1:
        raise ValueError(f"{path} holds {len(columns)} currents, not {len(instances) + 1}")
    return time, columns[0], dict(zip(instances, columns[1:]))


def probe(instance):
    return f"i(v.xdut.v{instance})"


def power_deck(folder, instances, copy, **settings):
    """The loop bench's whole deck on the copied top level, with every ammeter written out."""
    text = deck.whole_deck(folder, **settings)
    saved = " ".join([f"i({SUPPLY})"] + [probe(name) for name in instances])
    edits = [(spice.top(), f'.include "{copy}"\n'),
             ("\n.control\n", f"\n.save {saved}\n.control\n"),
             (f"echo {spice.DONE}", f"wrdata power.txt {saved}\necho {spice.DONE}")]
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"the loop deck holds {text.count(old)} copies of {old.strip()!r}, not one")
        text = text.replace(old, new)
    return text


def definitions(top):
    """Port lists of the project's blocks and of the kit cells that the top level places."""
    text = "".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")))
    return port_lists(text + kit.cells(kit.used(top)))


def ring_frequency(path, start, stop):
    time, columns = spice.wrdata(path)
    vip, vin = (columns[deck.SAVED.index(name)] for name in ("v(xdut.vip)", "v(xdut.vin)"))
    rises = measure.crossings(time, vip - vin, level=0.0, edge="rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError("the ring does not run in the averaging window")
    return (rises.size - 1) / (rises[-1] - rises[0])


def main():
    arguments = sys.argv[1:]
    run_name = None
    if "--run" in arguments:
        index = arguments.index("--run")
        run_name = arguments[index + 1]
        del arguments[index:index + 2]
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd")
    deck.log(f"corner {spice.corner_name()}, {vdd} V, {spice.corner_value('temp')} C; "
             f"run {run_name or 'power bench at ' + commit()}")

    # lock point as the loop bench finds it
    point, blocks, code, pump = operating_point(folder)
    band = point["band"]
    v_lock, kvco, search = deck.find_lock_voltage(folder, band, code, pump, point["vctrl"], point["kvco"])
    common = float(np.mean(search["common"][search["time"] > 3e-9]))
    deck.log(f"band {band}, trim code {code}, C1 {v_lock:.5f} V, K_VCO {kvco / 1e9:.3f} GHz/V, "
             f"ring common mode {common:.3f} V")

    # counter release and pump enable from one open-loop run, as the lock run takes them
    v_c1, v_ctrl = start_state(v_lock, deck.FIRST_EDGE)
    start = dict(band=band, code=code, pump=pump, v_c1=v_c1, v_ctrl=v_ctrl, ring_ic=deck.RING_START, hold_ic=common,
                 ref_delay=deck.FIRST_EDGE)
    opened = deck.run_whole(folder, "placement", stop_ns=deck.FIRST_EDGE * 1e9 + 0.6, open_loop=True, **start)
    rises, _, _ = deck.arming(opened, vdd)

    # whole deck with a supply net for each instance
    run = folder / "power"
    run.mkdir(parents=True, exist_ok=True)
    top = spice.top_text()
    separated, instances = separate_supplies(top, definitions(top))
    copy = run / "obeliq_power.sp"
    copy.write_text("* written by benches/power.py from circuits/obeliq.sp, one supply net for each instance\n"
                    + ammeters(separated, instances))
    spice.run(power_deck(run, instances, copy, stop_ns=RUN_NS, rises=rises, **start), run, "loop")

    time, supply_current, currents = read_currents(run / "power.txt", instances)
    stop = time[-1]
    begin = stop - WINDOW_NS * 1e-9
    powers, total, supply = block_powers(time, currents, supply_current, vdd, begin, stop)
    frequency = ring_frequency(run / "loop.txt", begin, stop)
    deck.log(f"closed loop from C1 {v_c1:.5f} V and vctrl {v_ctrl:.5f} V for {RUN_NS:.0f} ns, counter released "
             f"at {rises['rstn'] * 1e9:.3f} ns, pump enabled at {rises['fll_en'] * 1e9:.3f} ns")
    deck.log(f"power averaged from {begin * 1e9:.1f} to {stop * 1e9:.1f} ns, ring at {frequency / 1e9:.4f} GHz "
             "over that window")
    deck.log("each instance of the top level has its own ammeter and none are grouped; the four output "
             "loads of the bench run from a separate supply and are not counted")
    for name in instances:
        print(f"power_{name}_mw = {powers[name] * 1e3:.4g}")
    print(f"power_total_mw = {total * 1e3:.4g}")
    print(f"power_supply_mw = {supply * 1e3:.4g}")
    deck.log(f"blocks against the {SUPPLY} source: {(total / supply - 1) * 100:+.3f}%")


if __name__ == "__main__":
    spice.entry("power", main)
