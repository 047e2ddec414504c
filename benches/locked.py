"""The locked run: reference cycles of the whole transistor deck started in lock."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from obeliq import spice  # noqa: E402
from deck import FIRST_EDGE, N_LOCK, RING_START, T_REF, arming, edge_offsets, first_edge_error, log, offsets_at_edges, run_whole, wrap  # noqa: E402


CYCLES = 10
START_ERROR = 4e-12


def locked_cycles(folder, band, code, pump, v_lock, common, figures):
    """CYCLES reference cycles of the whole transistor deck, started in lock with the ring START_ERROR late.

    vctrl and C1 start at the lock voltage. One open-loop run places the
    reference, since the ring runs alone in it and a later reference moves
    the first error by exactly as much, and it gives the counter's release.
    The error of each edge is read against the offset at lock that the
    sampling instant and the gm input offset give. figures is a future of
    that offset (offset_v), which is first read after the open-loop run.
    """
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    start = dict(band=band, code=code, pump=pump, v_c1=v_lock, v_ctrl=v_lock, ring_ic=RING_START, hold_ic=common)
    opened = run_whole(folder, "locked_placement", ref_delay=FIRST_EDGE, stop_ns=FIRST_EDGE * 1e9 + 0.6,
                       open_loop=True, **start)
    offset_v = figures.result()["offset_v"]
    error, instant, _ = first_edge_error(opened, vdd, period, None, offset_v, 0.0)
    shift = (error - START_ERROR) % period
    log(f"locked placement: first error {error * 1e12:+.2f} ps with the reference at {FIRST_EDGE * 1e9:.1f} ns, so "
        f"the reference comes {shift * 1e12:.1f} ps later")
    rises, divided, reference = arming(opened, vdd, shift)
    log(f"counter released at {rises['rstn'] * 1e9:.4f} ns, so its first divided edge follows the dclk edge at "
        f"{(divided + T_REF) * 1e9:.4f} ns, {(divided - reference) * 1e12:+.1f} ps from the second reference "
        f"edge at the PFD; fll_en rises at {rises['fll_en'] * 1e9:.4f} ns")
    # the run ends a quarter cycle past the last edge, because an end on the reference's falling edge put two
    # breakpoints 4e-21 s apart, and the run stopped on its time step at its very end
    stop = FIRST_EDGE + shift + (CYCLES + 0.25) * T_REF
    wave = run_whole(folder, "cycles", ref_delay=FIRST_EDGE + shift, stop_ns=stop * 1e9, rises=rises, **start)
    edge, _, locked_offset, _ = edge_offsets(wave, vdd, period, instant, offset_v)
    edges, offsets, _ = offsets_at_edges(wave, vdd, edge - 1e-12, CYCLES + 1)
    errors = wrap(offsets - locked_offset, period)
    log(f"locked run: {CYCLES} reference cycles of the whole deck, every block transistors, from C1 and vctrl at "
        f"{v_lock:.5f} V with the first error {errors[0] * 1e12:+.2f} ps (positive is a late ring)")
    return dict(wave=wave, edges=edges, errors=errors, armed=rises["fll_en"])
