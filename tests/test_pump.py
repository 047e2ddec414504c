import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
import loop  # noqa: E402
from obeliq import measure  # noqa: E402
import sspd  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import LoopParams, from_blocks, nominal  # noqa: E402

VDD = 0.7
STEP = 1e-12
DCLK = 500e-12


def pulse_train(starts, width, stop=20e-9, level=VDD, edge=10e-12):
    """Trapezoid pulses of the given width (half height to half height) and the time axis."""
    time = np.arange(0, stop, STEP)
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        wave += level * (rise - fall)
    return time, wave


# qualified pulses

def test_pulse_count_of_a_known_train():
    time, wave = pulse_train([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], 100e-12)
    assert measure.pulse_count(time, wave, VDD / 2, 0, time[-1]) == 5
    assert measure.pulse_count(time, wave, VDD / 2, 5e-9, 15e-9) == 3


def test_pulse_count_takes_a_pulse_high_at_the_start():
    time, wave = pulse_train([4e-9], 2e-9)
    assert measure.pulse_count(time, wave, VDD / 2, 5e-9, 10e-9) == 1
    assert measure.pulse_count(time, wave, VDD / 2, 6.5e-9, 10e-9) == 0


def test_pulse_count_ignores_runts_under_the_threshold():
    time, wave = pulse_train([2e-9, 6e-9], 100e-12, level=0.3)
    assert measure.pulse_count(time, wave, VDD / 2, 0, time[-1]) == 0


@pytest.mark.parametrize("bad", ["nan", "short", "window", "missing", "backwards"])
def test_pulse_count_refuses_garbled_input(bad):
    time, wave = pulse_train([2e-9], 100e-12)
    start, stop = 0.0, time[-1]
    if bad == "nan":
        wave[10] = np.nan
    elif bad == "short":
        wave = wave[:-1]
    elif bad == "window":
        stop = time[-1] + 1e-9
    elif bad == "missing":
        wave = None
    elif bad == "backwards":
        start, stop = stop, start
    with pytest.raises(ValueError):
        measure.pulse_count(time, wave, VDD / 2, start, stop)


# pump charge

def test_charge_of_a_pulse_train():
    time, wave = pulse_train([2e-9, 6e-9, 10e-9], 100e-12, level=50e-6)
    assert measure.charge(time, wave, 0, time[-1]) == pytest.approx(3 * 50e-6 * 100e-12, rel=1e-3)
    assert measure.charge(time, -wave, 5e-9, time[-1]) == pytest.approx(-2 * 50e-6 * 100e-12, rel=1e-3)


def test_charge_of_a_leak_over_part_of_the_run():
    time = np.arange(0, 100e-9, 7e-12)
    current = np.full_like(time, 1e-9)
    assert measure.charge(time, current, 10.0035e-9, 60.0035e-9) == pytest.approx(50e-18, rel=1e-6)


def test_charge_refuses_a_window_outside_the_run():
    time, wave = pulse_train([2e-9], 100e-12, level=50e-6)
    with pytest.raises(ValueError):
        measure.charge(time, wave, -1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.charge(time, wave[::-1] * 0 + np.nan, 0, 5e-9)


# counter release

def test_counter_release_lands_the_divided_edge_on_the_reference():
    edges = 0.3e-9 + DCLK * np.arange(9)
    # the edge at 3.3 ns is nearest, so the counter is clocked first at 2.8 ns
    release, divided = deck.counter_release(edges, 3.2e-9, DCLK)
    assert divided == pytest.approx(3.3e-9)
    assert release == pytest.approx(2.55e-9)
    release, divided = deck.counter_release(edges, 3.4e-9, DCLK)
    assert divided == pytest.approx(3.3e-9)
    release, divided = deck.counter_release(edges, 3.6e-9, DCLK)
    assert divided == pytest.approx(3.8e-9)
    assert release == pytest.approx(3.05e-9)


def test_counter_release_needs_a_clean_dclk_through_the_reset():
    edges = 0.3e-9 + DCLK * np.arange(9)
    with pytest.raises(ValueError):
        deck.counter_release(edges, 2.7e-9, DCLK)
    glitch = np.sort(np.append(edges, 0.42e-9))
    with pytest.raises(ValueError):
        deck.counter_release(glitch, 3.3e-9, DCLK)
    assert deck.counter_release(glitch, 3.8e-9, DCLK)[1] == pytest.approx(3.8e-9)
    with pytest.raises(ValueError):
        deck.counter_release(edges[:1], 0.3e-9, DCLK)


# detector characteristic

def sine_sweep(points=24, amplitude=0.2, zero=1.0, offset=0.0):
    """A sampler on a sine ring: the edge walks later, the held value falls through zero at zero rad."""
    phases = 2 * np.pi * np.arange(points) / points
    held = amplitude * np.sin(zero - phases) + offset
    charges = 3e-15 / 0.2 * (held - offset)
    return phases, held, charges


def test_detector_table_of_a_sine_ring():
    table = np.array(loop.detector_table(*sine_sweep()))
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[:, 1] == pytest.approx(0.2 * np.sin(table[:, 0]), abs=2e-4)


def test_detector_table_takes_the_gm_offset_off():
    table = np.array(loop.detector_table(*sine_sweep(zero=4.0, offset=0.03)))
    assert table[:, 1] == pytest.approx(0.2 * np.sin(table[:, 0]), abs=2e-4)


def test_detector_table_refuses_a_sweep_without_one_zero():
    phases, held, charges = sine_sweep()
    with pytest.raises(ValueError):
        loop.detector_table(phases, held, np.abs(charges) + 1e-16)
    with pytest.raises(ValueError):
        loop.detector_table(phases, held[:-1], charges)
    with pytest.raises(ValueError):
        loop.detector_table(phases[::-1], held, charges)


def test_detector_table_of_part_of_a_cycle_does_not_join_its_ends():
    phases = np.linspace(0.0, 1.8, 19)
    charges = np.sin(4 * (phases - 0.1))
    held = charges * 0.1
    with pytest.raises(ValueError, match="2 times"):
        loop.detector_table(phases, held, charges)
    table = np.array(loop.detector_table(phases, held, charges, cyclic=False))
    zero = 0.1 + np.pi / 4
    assert table[:, 0] == pytest.approx(np.sort(zero - phases), abs=5e-3)


def test_sampled_sine_gives_the_sine_model():
    params = nominal()
    measured = replace(params, detector=loop.detector_table(*sine_sweep(points=16, amplitude=params.kpd_v)))
    _, sine = model_loop.lock_run(params, phase0_deg=90, cycles=60)
    _, table = model_loop.lock_run(measured, phase0_deg=90, cycles=60)
    assert np.max(np.abs(table - sine)) < 0.005 * 62.5e-12


def test_a_flatter_detector_slows_the_model():
    params = nominal()
    phases, held, charges = sine_sweep(points=32)
    flat = replace(params, detector=loop.detector_table(phases, np.clip(held, -0.1, 0.1), charges))
    _, sine = model_loop.lock_run(params, phase0_deg=90, cycles=20)
    _, clipped = model_loop.lock_run(flat, phase0_deg=90, cycles=20)
    assert abs(clipped[5]) > abs(sine[5]) * 1.05


def test_detector_must_be_one_cycle_of_pairs():
    with pytest.raises(ValueError):
        LoopParams(detector=((0.0, 0.0), (1.0, 0.1), (2.0, 0.0)))
    with pytest.raises(ValueError):
        LoopParams(detector=((0.0, 0.0), (2.0, 0.1), (1.0, 0.0), (3.0, -0.1)))
    with pytest.raises(ValueError):
        LoopParams(detector=((0.0, 0.0), (2.0, 0.1), (4.0, 0.0), (7.0, -0.1)))
    table = loop.detector_table(*sine_sweep())
    assert from_blocks({"detector": [list(row) for row in table]}).detector == table


# ring harmonics for the detector deck

def test_harmonics_of_a_known_ring():
    frequency = 4e9
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = 0.5 + 0.1 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.02 * np.sin(6 * np.pi * frequency * time)
    mean, terms = sspd.harmonics(time, wave, frequency)
    start = time[-1] - np.floor(time[-1] * frequency) / frequency
    assert mean == pytest.approx(0.5, abs=1e-4)
    assert terms[0][0] == pytest.approx(0.1, rel=1e-3)
    assert terms[1][0] == pytest.approx(0.0, abs=1e-4)
    assert terms[2][0] == pytest.approx(0.02, rel=1e-2)
    expected = np.degrees(2 * np.pi * frequency * start + 0.3)
    assert (terms[0][1] - expected + 180) % 360 - 180 == pytest.approx(0.0, abs=0.2)


def test_harmonics_refuses_a_short_record():
    with pytest.raises(ValueError):
        sspd.harmonics(np.arange(10) * 1e-12, np.zeros(10), 4e9)
