import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import behavioural  # noqa: E402

PERIOD = 250e-12


def ring_signals(start=37e-12, stop=6e-9, step=1e-12, period=PERIOD, quadrature=np.pi / 2):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (time - start) / period
    shape = 0.14 * np.sin(phase) + 0.02 * np.sin(2 * phase)
    return time, dict(vip=0.54 + shape, vin=0.54 - shape,
                      vqp=0.53 + 0.14 * np.sin(phase - quadrature), vqn=0.53 - 0.14 * np.sin(phase - quadrature))


def test_fit_ring_recovers_period_origin_and_shape():
    time, signals = ring_signals()
    fit = behavioural.fit_ring(time, signals, settle=1e-9)
    assert fit.period == pytest.approx(PERIOD, rel=1e-5)
    assert behavioural.np.cos(fit.phase(37e-12)) == pytest.approx(1.0, abs=1e-4)
    vip = fit.shapes["vip"]
    assert vip[0] == pytest.approx(0.54, abs=1e-4)
    assert vip[2] == pytest.approx(0.14, abs=1e-3)
    assert vip[4] == pytest.approx(0.02, abs=1e-3)
    assert vip[1] == pytest.approx(0.0, abs=1e-3) and vip[3] == pytest.approx(0.0, abs=1e-3)
    # q lags i by a quarter cycle, so its sine term turns into a negative cosine
    assert fit.shapes["vqp"][1] == pytest.approx(-0.14, abs=1e-3)
    assert fit.value("vqp", np.pi / 2) == pytest.approx(0.53, abs=1e-3)


def test_fit_ring_of_a_slower_ring():
    time, signals = ring_signals(period=2 * PERIOD, stop=10e-9)
    assert behavioural.fit_ring(time, signals, settle=1e-9).period == pytest.approx(2 * PERIOD, rel=1e-5)


def test_fit_ring_with_garbled_input_raises():
    time, signals = ring_signals()
    with pytest.raises(ValueError):
        behavioural.fit_ring(time, {key: value for key, value in signals.items() if key != "vqn"}, settle=1e-9)
    broken = dict(signals, vip=np.where(time > 3e-9, np.nan, signals["vip"]))
    with pytest.raises(ValueError):
        behavioural.fit_ring(time, broken, settle=1e-9)
    with pytest.raises(ValueError):
        behavioural.fit_ring(time, signals, settle=5.5e-9)
    with pytest.raises(ValueError):
        behavioural.fit_ring(time[::-1], signals, settle=1e-9)


def divider_waves(delay=52e-12, dclk_lag=90e-12, stop=12e-9, step=1e-12, slip_at=None, slip=15e-12):
    time, signals = ring_signals(stop=stop, step=step)
    fit = behavioural.fit_ring(time, signals, settle=1e-9)
    clocks = 37e-12 + dclk_lag + np.arange(1, 40) * 2 * PERIOD
    if slip_at is not None:
        # the edges up to slip_at come early by slip, as a divider that has not settled
        clocks[:slip_at] -= slip
    dclk = np.zeros_like(time)
    for edge in clocks:
        dclk[(time >= edge) & (time < edge + PERIOD)] = 0.7
    divided = clocks[::8] + delay
    div = np.zeros_like(time)
    for edge in divided:
        div[(time >= edge) & (time < edge + 8 * PERIOD)] = 0.7
    return time, fit, dclk, div


def test_divider_fit_gives_the_dclk_phase_and_the_counter_delay():
    time, fit, dclk, div = divider_waves()
    phase, delay = behavioural.divider_fit(time, fit, dclk, div, 0.7, settle=0.0)
    assert phase == pytest.approx(2 * np.pi * 90 / 250, abs=0.02)
    assert delay == pytest.approx(52e-12, abs=1.5e-12)
    phase, delay = behavioural.divider_fit(time, fit, dclk, *divider_waves(delay=130e-12)[3:], 0.7, settle=0.0)
    assert delay == pytest.approx(130e-12, abs=1.5e-12)


@pytest.mark.parametrize("slip_at", [3, 12])
def test_divider_fit_takes_the_edges_after_the_last_slip(slip_at):
    time, fit, dclk, div = divider_waves(slip_at=slip_at, slip=15e-12)
    phase, _ = behavioural.divider_fit(time, fit, dclk, div, 0.7, settle=0.0)
    assert phase == pytest.approx(2 * np.pi * 90 / 250, abs=0.02)


def test_a_slip_of_under_two_percent_counts_as_settled():
    time, fit, dclk, div = divider_waves(slip_at=12, slip=5e-12)
    phase, _ = behavioural.divider_fit(time, fit, dclk, div, 0.7, settle=0.0)
    assert phase == pytest.approx(2 * np.pi * 87.5 / 250, abs=0.03)


def test_divider_fit_with_too_few_edges_after_the_last_slip_raises():
    time, fit, dclk, div = divider_waves(slip_at=21)
    with pytest.raises(ValueError):
        behavioural.divider_fit(time, fit, dclk, div, 0.7, settle=0.0)


def test_divider_fit_with_garbled_input_raises():
    time, fit, dclk, div = divider_waves()
    with pytest.raises(ValueError):
        behavioural.divider_fit(time, fit, None, div, 0.7, settle=0.0)
    with pytest.raises(ValueError):
        behavioural.divider_fit(time, fit, dclk, np.zeros_like(div), 0.7, settle=0.0)
    with pytest.raises(ValueError):
        behavioural.divider_fit(time, fit, dclk[:-5], div, 0.7, settle=0.0)
    with pytest.raises(ValueError):
        behavioural.divider_fit(time, fit, dclk, div, 0.7, settle=11.5e-9)


def test_divided_phase_puts_the_edge_on_the_dclk_phase_nearest_the_target():
    # dclk at a quarter of the ring cycle, the target 20.3 ring cycles into the run
    edge = behavioural.divided_phase(2 * np.pi * 20.3, np.pi / 2, 52e-12, PERIOD, 16)
    expected = (2 * np.pi * 20 + np.pi / 2 + 2 * np.pi * 52 / 250) % (32 * np.pi)
    assert edge == pytest.approx(expected, abs=1e-9)
    later = behavioural.divided_phase(2 * np.pi * 20.8, np.pi / 2, 52e-12, PERIOD, 16)
    assert later == pytest.approx(expected + 2 * np.pi, abs=1e-9)
    wrapped = behavioural.divided_phase(2 * np.pi * 36.3, np.pi / 2, 52e-12, PERIOD, 16)
    assert wrapped == pytest.approx(expected, abs=1e-9)


def test_oscillator_lines_give_the_fitted_waveform():
    time, signals = ring_signals()
    fit = behavioural.fit_ring(time, signals, settle=1e-9)
    lines = behavioural.oscillator_lines(fit, 4e9, 3e9, 0.35, 1.25, 16, 0.7, 12e-9)
    line = next(line for line in lines if line.startswith("bring_vip "))
    expression = line.split("v=", 1)[1]
    frequency_term = re.search(r"([0-9.e+]+)\*time", expression).group(1)
    assert float(frequency_term) == pytest.approx(2 * math.pi * 4e9)
    python = expression.replace(f"{frequency_term}*time+v(phase)", "x").replace("cos", "np.cos").replace(
        "sin", "np.sin")
    for x in (0.0, 1.0, 2.5):
        assert eval(python, {"np": np, "x": x}) == pytest.approx(fit.value("vip", x), abs=1e-5)
    fine = next(line for line in lines if line.startswith("bfine "))
    assert f"{2 * math.pi * 3e9 * 1e-9:.8g}" in fine and "v(vctrl)-0.35" in fine
    divided = next(line for line in lines if line.startswith("bdivided "))
    assert "-1.25)/16" in divided and "tanh((time-1.2e-08)/1e-11)" in divided


TOP = """* top
.subckt obeliq ref_in clk_i vdd vss
xvco vip vin vqp vqn vctrl b0 b1 b2 b3 vco_en vdd vss vco
xsampler_i vip vin ref hp hn vdd vss sampler
xdiv2_i vip vin dip din vdd vss div2
xdiv2_q vqp vqn dqp dqn vdd vss div2
xc2c dip din dclk vdd vss c2c
xcounter dclk m0 m1 m2 m3 rstn div vdd vss counter
xoutbuf_i vip vin clk_i clk_ib vdd vss outbuf
xoutbuf_q vqp vqn clk_q clk_qb vdd vss outbuf
cw_vip vip vss {cwire}
cw_hp hp vss {cwire}
cw_dclk dclk vss {cwire}
.ends obeliq
"""


def test_top_text_keeps_the_other_blocks_and_adds_the_lines():
    text = behavioural.top_text(["bring_vip vip vss v=0.5"], TOP)
    assert ".subckt obeliq_settle ref_in clk_i vdd vss" in text
    assert "xsampler_i" in text and "cw_hp" in text
    for name in behavioural.REPLACED + ("cw_vip", "cw_dclk"):
        assert name + " " not in text
    assert text.index("bring_vip") < text.index(".ends obeliq_settle")


def test_top_text_without_a_replaced_block_raises():
    with pytest.raises(ValueError):
        behavioural.top_text([], TOP.replace("xc2c dip din dclk vdd vss c2c\n", ""))
    with pytest.raises(ValueError):
        behavioural.top_text([], TOP.replace(".subckt obeliq", ".subckt other"))
