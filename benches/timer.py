"""Pulse-width timer: time from tp_run to tp_trip against the pulser's Tp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sspd  # noqa: E402
from deck import T_REF  # noqa: E402
from logic.sequence import rtl_parameters  # noqa: E402
from obeliq import measure, spice  # noqa: E402

RUN_START = 10e-9
# a long Tp (1.0 ns at ff with R and C at +20%) trips the timer after 1.3 us, so the run
# reaches one cycle past the logic's time-out
STOP = RUN_START + (rtl_parameters()["TP_TIMEOUT"] + 1) * T_REF


def trip_times(time, run, trip, vdd):
    """Delay from each rising tp_run to the first rising tp_trip after it.

    A trip must fall again while tp_run is low, so each rise of tp_run needs
    its own trip within the same run of tp_run.
    """
    starts = measure.edges(time, run, vdd / 2, "rise")
    stops = measure.edges(time, run, vdd / 2, "fall")
    trips = measure.edges(time, trip, vdd / 2, "rise")
    if len(starts) == 0:
        raise ValueError("tp_run never rises")
    delays = []
    for start in starts:
        end = min([stop for stop in stops if stop > start], default=time[-1])
        inside = [value for value in trips if start < value < end]
        if not inside:
            raise ValueError(f"tp_trip does not rise while tp_run is high from {start * 1e9:.1f} ns")
        delays.append(inside[0] - start)
    return delays


def measure_timer(folder):
    folder = Path(folder)
    deck = ("pulse-width timer\n" + spice.header() + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vrun run 0 pwl(0 0 {RUN_START} 0 {RUN_START + 20e-12} {{vdd}})
xbias vmid bp bn vdd 0 bias
xtimer run trip vdd 0 bp timer
* the bias node bp fails to converge at the edges of tp_run with steps of 50 ps and longer
.tran 1p {STOP} 0 25p
.control
run
wrdata {folder / 'timer.txt'} v(run) v(trip)
echo {spice.DONE}
.endc
.end
""")
    spice.run(deck, folder, "timer")
    time, (run, trip) = spice.wrdata(folder / "timer.txt")
    (delay,) = trip_times(time, run, trip, spice.corner_value("vdd"))
    return {"tp_timer_s": delay}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get(
        "OBELIQ_RUN", "build/timer/" + spice.corner_name())).resolve()
    figures = measure_timer(folder / "timer")
    tp = sspd.measure_pulser(folder / "pulser")["tp_ns"] * 1e-9
    figures["tp_s"] = tp
    figures["timer_ratio"] = figures["tp_timer_s"] / tp
    for key, value in figures.items():
        print(f"timer.{key} = {value:.5g}")


if __name__ == "__main__":
    spice.entry("timer", main)
