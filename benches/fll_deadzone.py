"""Dead zones of the pfd and cp at the edges of each zone and at zero phase error."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fll  # noqa: E402

CORNERS = ("ss", "ff", "tt")
OFFSETS = (-20e-12, -10e-12, 0.0, 10e-12, 20e-12, 30e-12)
LONG_SKEW = 1.5e-9


def fired(figures, name):
    return figures[f"{name}_peak"] > 0.5


def warm_up():
    """The cycles ahead of the measured ones: the fll bench's quiet cycles, in which the pump's mirror references
    settle on the bias block's bn, one more at zero error, then long pulses each way at every level."""
    return fll.SETTLING + [(0, 0, 1, 0.375)] + [(sign * LONG_SKEW, 0, 1, level) for sign in (1, -1)
                                                for level in fll.LEVELS]


def settled_run(folder, cycles):
    # the pump's bias mirrors start from their initial condition and the zones come out wider in the
    # first cycles (270 against 190 ps at ss -40 C 0.665 V), so every run starts with the cycles that
    # the fll bench runs ahead of its zones
    warm = warm_up()
    results, _ = fll.run_pump(folder, warm + cycles)
    return results[len(warm):]


def corner_run(corner, folder):
    os.environ["OBELIQ_CORNER"] = corner
    os.environ.pop("OBELIQ_TEMP", None)
    os.environ.pop("OBELIQ_VDD", None)

    # zones from one long pulse on each side
    probe = [(0.6e-9, 0, 1, 0.375), (-0.6e-9, 0, 1, 0.375), (LONG_SKEW, 1, 1, 0.375), (-LONG_SKEW, 1, 1, 0.375)]
    results = settled_run(folder / "probe", probe)
    zones = {("acquire", "up"): fll.zone(results[0], "upq"), ("acquire", "dn"): fll.zone(results[1], "dnq"),
             ("locked", "up"): fll.zone(results[2], "upq"), ("locked", "dn"): fll.zone(results[3], "dnq")}

    # grid about each long-pulse zone and zero error
    # a qualified pulse only a few ps wide never reaches the logic threshold, so the firing
    # edge sits a little above the long-pulse zone; the grid starts below the zone because
    # the zone still drifts by a few ps over the grid's cycles
    cases, cycles = [], []
    for select, mode in enumerate(("acquire", "locked")):
        for side, sign in (("up", 1), ("dn", -1)):
            for offset in OFFSETS:
                skew = sign * (zones[(mode, side)] * 1e-12 + offset)
                cases.append((mode, side, offset, skew))
                cycles.append((skew, select, 1, 0.375))
        cases.append((mode, "zero", 0.0, 0.0))
        cycles.append((0, select, 1, 0.375))
    return zones, list(zip(cases, settled_run(folder / "edges", cycles)))


def firing_edges(zones, edges):
    """Midpoint between the last quiet and the first firing offset, with its half step."""
    found = {}
    for (mode, side), value in zones.items():
        grid = [(offset, figures) for (m, s, offset, _), figures in edges if m == mode and s == side]
        name = "upq" if side == "up" else "dnq"
        flags = [fired(figures, name) for _, figures in grid]
        if flags[0] or not flags[-1] or flags != sorted(flags):
            found[(mode, side)] = None
            continue
        first = flags.index(True)
        middle = (grid[first - 1][0] + grid[first][0]) / 2
        found[(mode, side)] = (value + middle * 1e12, (grid[first][0] - grid[first - 1][0]) * 0.5e12)
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/deadzone").resolve()
    rows = []
    for corner in sys.argv[2:] or CORNERS:
        zones, edges = corner_run(corner, folder / corner)
        for (mode, side), value in zones.items():
            print(f"{corner}_zone_{mode}_{side}_ps = {value:.1f}")
        for (mode, side), edge in firing_edges(zones, edges).items():
            print(f"{corner}_firing_{mode}_{side}_ps = {edge[0] if edge else float('nan'):.1f}")
        for (mode, side, offset, skew), figures in edges:
            up, dn = fired(figures, "upq"), fired(figures, "dnq")
            step = f"_{'plus' if offset >= 0 else 'minus'}{abs(offset) * 1e12:.0f}"
            tag = f"{corner}_{mode}_{side}" + ("" if side == "zero" else step)
            print(f"{tag}_upq = {int(up)}")
            print(f"{tag}_dnq = {int(dn)}")
            print(f"{tag}_charge_fc = {figures['charge_fc']:.2f}")
            rows.append((corner, mode, side, offset * 1e12, skew * 1e12, up, dn, figures["charge_fc"],
                         figures["boost_fc"]))

    print()
    print(f"{'corner':6} {'zone':8} {'side':5} {'offset ps':>9} {'div skew ps':>11} {'upq':>4} {'dnq':>4} "
          f"{'out fC':>8} {'boost fC':>9}")
    for corner, mode, side, offset, skew, up, dn, charge, boost in rows:
        print(f"{corner:6} {mode:8} {side:5} {offset:9.0f} {skew:11.1f} {'yes' if up else 'no':>4} "
              f"{'yes' if dn else 'no':>4} {charge:8.2f} {boost:9.2f}")


if __name__ == "__main__":
    main()
