#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice

FOLDER = Path(os.environ.get("OBELIQ_RUN", "build/divider")).resolve() / spice.corner_name()
COMMON_MODE = 0.35
AMPLITUDE = 0.1
SOURCE_OHMS = 100
SWEEP_GHZ = [2.0, 4.0, 6.5, 8.0, 10.0]
SWEEP_M = 7
TOP_GHZ = 6.5
DIVIDES = range(6, 11)
RESET_CYCLES = 12
RESET_SECONDS = 6e-9
OUTPUT_PERIODS = 3


def reset_time(period):
    # the ac-coupled squarers slew into bias for up to 3 ns after power-up, and the clock must run
    # for at least five cycles inside the reset
    return max(RESET_CYCLES * period, RESET_SECONDS)


def deck(frequency, divide, step):
    period = 1 / frequency
    reset = reset_time(period)
    stop = reset + (OUTPUT_PERIODS + 2) * 2 * divide * period
    bits = [(divide >> bit) & 1 for bit in range(4)]
    levels = "\n".join(
        f"vm{bit} m{bit}s 0 {'{vdd}' if value else 0}\nrm{bit} m{bit}s m{bit} 1k"
        for bit, value in enumerate(bits)
    )
    return f"""divider chain at {frequency / 1e9:.2f} ghz, m = {divide}
{spice.header()}{spice.netlist(FOLDER)}
vdiv vdd_div 0 {{vdd}}
vc2c vdd_c2c 0 {{vdd}}
vcount vdd_count 0 {{vdd}}

* ring i outputs through the ring's own impedance
vsp sp 0 sin({COMMON_MODE} {AMPLITUDE} {frequency})
vsn sn 0 sin({COMMON_MODE} {-AMPLITUDE} {frequency})
rsp sp cp {SOURCE_OHMS}
rsn sn cn {SOURCE_OHMS}

xdiv cp cn qp qn vdd_div 0 div2
xc2c qp qn clk vdd_c2c 0 c2c
xcount clk m0 m1 m2 m3 rstn out vdd_count 0 counter
cout out 0 1f

{levels}
vrst rstns 0 pwl(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {{vdd}})
rrst rstns rstn 1k

.tran {step} {stop:.4e} 0 {step} uic
.control
run
wrdata {FOLDER}/wave.txt v(cp)-v(cn) v(qp)-v(qn) v(clk) v(out) i(vdiv) i(vc2c) i(vcount)
echo obeliq_run_complete
.endc
.end
"""


def crossings(time, signal, level, rising=True):
    return measure.edges(time, signal, level, "rise" if rising else "fall")


def both_edges(time, signal, level):
    return np.sort(np.concatenate([crossings(time, signal, level, True),
                                   crossings(time, signal, level, False)]))


def preceding(edges, before):
    earlier = edges[edges < before]
    return before - earlier[-1] if len(earlier) else np.nan


def run(frequency, divide, step="1p"):
    spice.run(deck(frequency, divide, step), FOLDER, "divider")
    time, (clock, divided, squared, out, div_current, c2c_current, count_current) = spice.wrdata(
        FOLDER / "wave.txt")
    vdd = spice.corner_value("vdd")
    period = 1 / frequency
    settled = time > reset_time(period) + 4 * divide * period
    edges = crossings(time, out, vdd / 2)
    edges = edges[edges > time[settled][0]]
    periods = np.diff(edges) / period
    correct = len(periods) >= OUTPUT_PERIODS - 1 and np.all(np.abs(periods - 2 * divide) < 0.5)

    input_edges = both_edges(time, clock, 0)
    divided_edges = both_edges(time, divided, 0)
    clock_edges = crossings(time, squared, vdd / 2, True)
    delay = np.nan
    if correct:
        last_clock = clock_edges[clock_edges < edges[-1]][-1]
        last_divided = divided_edges[divided_edges < last_clock][-1]
        delay = (preceding(input_edges, last_divided) + last_clock - last_divided
                 + edges[-1] - last_clock)
    window = time > reset_time(period)
    currents = [-np.trapezoid(current[window], time[window]) / (time[-1] - time[window][0])
                for current in (div_current, c2c_current, count_current)]
    return correct, delay, currents


def input_capacitance():
    text = f"""divider input capacitance
{spice.header()}{spice.netlist(FOLDER)}
vdd vdd 0 {{vdd}}
vcp cp 0 dc {COMMON_MODE} ac 1
vcn cn 0 dc {COMMON_MODE} ac 1 180
xdiv cp cn qp qn vdd 0 div2
.ac lin 1 4g 4g
.control
run
let admittance_p = -i(vcp)
let admittance_n = -i(vcn)
print imag(admittance_p)/(2*pi*4e9) imag(admittance_n)/(2*pi*4e9)
echo obeliq_run_complete
.endc
.end
"""
    spice.run(text, FOLDER, "input")
    log = (FOLDER / "input.log").read_text()
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("imag(")]
    return [abs(value) for value in values]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    top = TOP_GHZ * 1e9

    passing = []
    for frequency in SWEEP_GHZ:
        correct, _delay, _currents = run(frequency * 1e9, SWEEP_M)
        print(f"divides_at_{str(frequency).replace('.', 'p')}ghz = {int(correct)}")
        passing.append(correct)
    highest = 0.0
    for frequency, correct in zip(SWEEP_GHZ, passing):
        if not correct:
            break
        highest = frequency

    failures = 0
    for divide in DIVIDES:
        correct, _delay, currents = run(top, divide)
        failures += not correct
        print(f"divides_by_{divide}_at_top = {int(correct)}")

    _correct, delay, currents = run(4e9, 8, "0.5p")
    capacitance = input_capacitance()

    print(f"fmax_ok_ghz = {highest}")
    print(f"top_failures = {failures}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"div2_ma = {currents[0] * 1e3:.3f}")
    print(f"c2c_ma = {currents[1] * 1e3:.3f}")
    print(f"counter_ma = {currents[2] * 1e3:.3f}")
    print(f"input_p_ff = {capacitance[0] * 1e15:.2f}")
    print(f"input_n_ff = {capacitance[1] * 1e15:.2f}")


if __name__ == "__main__":
    main()
