# Measurement code tests

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 1.95e9
PERIOD = 1 / F0


def uneven_grid(periods, points_per_period, seed):
    rng = np.random.default_rng(seed)
    inner = rng.uniform(0, periods * PERIOD, periods * points_per_period)
    return np.sort(np.concatenate(([0.0, periods * PERIOD], inner)))


def ideal_class_e(periods, seed):
    # Solve the 50% duty Class-E with an ideal switch: switch off for theta in [pi, 2 pi),
    # DC feed current 1, w C = 1, output current Im sin(theta + phi).  Zero voltage and zero
    # slope at switch-on give pi + 2 Im cos(phi) = 0 and 1 - Im sin(phi) = 0.
    cosine_part, sine_part = np.linalg.solve([[2.0, 0.0], [0.0, 1.0]], [-math.pi, 1.0])
    amplitude = math.hypot(cosine_part, sine_part)
    phase = math.atan2(sine_part, cosine_part)

    t = uneven_grid(periods, 700, seed)
    theta = np.mod(2 * math.pi * F0 * t, 2 * math.pi)
    off = theta >= math.pi
    v = np.where(off, (theta - math.pi) + amplitude * (np.cos(theta + phase) - math.cos(math.pi + phase)), 0.0)
    return t, v, amplitude, phase


# harmonics

def test_harmonic_of_cosines_on_uneven_grid():
    t = uneven_grid(12, 300, seed=1)
    w = 2 * math.pi * F0
    v = 0.2 + 1.5 * np.cos(w * t + 0.7) + 0.4 * np.cos(2 * w * t - 2.1) + 0.1 * np.cos(3 * w * t + 3.0)
    start, stop = 0.37 * PERIOD, 11.9 * PERIOD
    expected = {0: 0.2, 1: 1.5 * cmath.exp(0.7j), 2: 0.4 * cmath.exp(-2.1j), 3: 0.1 * cmath.exp(3.0j)}
    for n, value in expected.items():
        measured = measure.harmonic(t, v, F0, n, start, stop)
        print(f"harmonic {n}: {measured:.5f}, expected {value:.5f}")
        assert abs(measured - value) < 2e-3

    levels = measure.harmonics_dbc(t, v, F0, start, stop, 3)
    assert levels[2] == pytest.approx(20 * math.log10(0.4 / 1.5), abs=0.02)
    assert levels[3] == pytest.approx(20 * math.log10(0.1 / 1.5), abs=0.1)


def test_harmonic_phase_follows_time_origin():
    t = uneven_grid(8, 200, seed=2)
    v = np.sin(2 * math.pi * F0 * t)
    measured = measure.harmonic(t, v, F0, 1, 0.0, t[-1])
    assert abs(measured - cmath.exp(-0.5j * math.pi)) < 1e-3


def test_harmonic_rejects_bad_input():
    t = uneven_grid(4, 100, seed=3)
    v = np.cos(2 * math.pi * F0 * t)
    with pytest.raises(ValueError):
        measure.harmonic([], [], F0, 1, 0, PERIOD)
    with pytest.raises(ValueError):
        measure.harmonic(t, np.where(t > 2 * PERIOD, np.nan, v), F0, 1, 0, t[-1])
    with pytest.raises(ValueError):
        measure.harmonic(t, v, F0, 1, 0, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        measure.harmonic(t, v, F0, 1, 0, 5 * PERIOD)
    with pytest.raises(ValueError):
        measure.harmonic(t[:1], v[:1], F0, 1, 0, PERIOD)


# averages

def test_average_of_ramp_and_dc():
    t = np.sort(np.random.default_rng(4).uniform(0, 1, 50))
    t = np.concatenate(([0.0], t, [1.0]))
    assert measure.average(t, 3 + 2 * t, 0.25, 0.75) == pytest.approx(4.0, abs=1e-12)
    assert measure.average(t, 3 + 2 * t, 0.0, 0.5) == pytest.approx(3.5, abs=1e-12)

    t = uneven_grid(10, 200, seed=5)
    v = 0.65 + 0.9 * np.cos(2 * math.pi * F0 * t)
    assert measure.average(t, v, PERIOD, 9 * PERIOD) == pytest.approx(0.65, abs=1e-4)
    with pytest.raises(ValueError):
        measure.average(t, v, 9 * PERIOD, PERIOD)


def test_cycle_average_uses_the_period_before():
    t = uneven_grid(10, 200, seed=6)
    grid = np.array([2.0, 5.5, 9.0]) * PERIOD
    ramp = measure.cycle_average(t, t, F0, grid)
    assert np.allclose(ramp, grid - PERIOD / 2, rtol=0, atol=1e-6 * PERIOD)

    v = 1.0 + np.cos(2 * math.pi * F0 * t)
    assert np.allclose(measure.cycle_average(t, v, F0, grid), 1.0, atol=1e-3)
    with pytest.raises(ValueError):
        measure.cycle_average(t, v, F0, [0.5 * PERIOD])


def test_settle_time():
    tau = 10e-9
    t = np.linspace(0, 200e-9, 20001)
    v = 1 - np.exp(-t / tau)
    assert measure.settle_time(t, v, 1.0, 0.01, 0.0) == pytest.approx(tau * math.log(100), rel=1e-3)

    # add a late excursion, which moves the settling time past it
    bumped = np.where((t > 100e-9) & (t < 110e-9), 0.9, v)
    settled = measure.settle_time(t, bumped, 1.0, 0.01, 0.0)
    assert 109.9e-9 < settled < 110.1e-9

    assert measure.settle_time(t, v, 2.0, 0.01, 0.0) == math.inf
    assert measure.settle_time(t, v, 1.0, 0.01, 150e-9) == pytest.approx(150e-9)


def test_crossing_picks_the_asked_edge():
    # a 1 V pulse from 10 ns to 30 ns with 2 ns edges, on an uneven grid
    t = np.sort(np.concatenate((np.linspace(0, 50e-9, 301), [11.3e-9, 29.1e-9])))
    v = np.interp(t, [0, 10e-9, 12e-9, 28e-9, 30e-9, 50e-9], [0, 0, 1, 1, 0, 0])
    assert measure.crossing(t, v, 0.5, 0.0) == pytest.approx(11e-9, rel=1e-6)
    assert measure.crossing(t, v, 0.5, 0.0, rising=False) == pytest.approx(29e-9, rel=1e-6)
    assert measure.crossing(t, v, 0.25, 0.0) == pytest.approx(10.5e-9, rel=1e-6)
    assert math.isnan(measure.crossing(t, v, 0.5, 20e-9))
    assert math.isnan(measure.crossing(t, v, 1.5, 0.0))
    with pytest.raises(ValueError):
        measure.crossing(t, v[:-1], 0.5, 0.0)
    with pytest.raises(ValueError):
        measure.crossing(t, np.where(t > 20e-9, np.nan, v), 0.5, 0.0)


def gate_wave(duty, rise, fall, periods, seed, bounce=0.0):
    """Trapezoid from 0 to 1.6 V at F0 with linear edges, on an uneven grid; duty counted at mid-swing."""
    t = uneven_grid(periods, 400, seed)
    corners_t, corners_v = [], []
    for k in range(periods + 1):
        begin = k * PERIOD + 0.1 * PERIOD
        high = begin + duty * PERIOD
        corners_t += [begin - rise / 2, begin + rise / 2, high - fall / 2, high + fall / 2]
        corners_v += [0.0, 1.6, 1.6, 0.0]
    v = np.interp(t, corners_t, corners_v)
    return t, v + bounce * np.sin(2 * math.pi * 7 * F0 * t)


def test_crossings_lists_every_edge():
    t = np.linspace(0, 50e-9, 2001)
    v = np.interp(t, [0, 10e-9, 12e-9, 28e-9, 30e-9, 40e-9, 42e-9, 50e-9], [0, 0, 1, 1, 0, 0, 1, 1])
    assert list(measure.crossings(t, v, 0.5, 0.0, 50e-9)) == pytest.approx([11e-9, 41e-9], rel=1e-6)
    assert list(measure.crossings(t, v, 0.5, 0.0, 50e-9, rising=False)) == pytest.approx([29e-9], rel=1e-6)
    assert measure.crossings(t, v, 0.5, 20e-9, 35e-9).size == 0
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, 35e-9, 20e-9)


@pytest.mark.parametrize("duty", [0.408, 0.62])
def test_duty_cycle_of_a_trapezoid(duty):
    # unequal edges, so that a level taken from the wrong side would move the duty
    t, v = gate_wave(duty, 100e-12, 40e-12, 12, seed=8)
    found = measure.duty_cycle(t, v, 0.8, 1.5 * PERIOD, 8)
    print(f"duty {duty}: measured {found:.5f}")
    assert found == pytest.approx(duty, abs=2e-3)
    assert measure.duty_cycle(t, 1.6 - v, 0.8, 1.5 * PERIOD, 8) == pytest.approx(1 - duty, abs=2e-3)


def test_duty_cycle_needs_whole_cycles():
    t, v = gate_wave(0.43, 60e-12, 60e-12, 6, seed=9)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.8, 1.5 * PERIOD, 8)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 2.0, 0.0, 2)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.where(t > 3 * PERIOD, np.nan, v), 0.8, 0.0, 2)


def test_edge_times_tell_rise_from_fall():
    t, v = gate_wave(0.43, 100e-12, 40e-12, 12, seed=10)
    rises = measure.edge_times(t, v, 0.16, 1.44, 2 * PERIOD, 10 * PERIOD)
    falls = measure.edge_times(t, v, 1.44, 0.16, 2 * PERIOD, 10 * PERIOD)
    print(f"rises {rises * 1e12} ps, falls {falls * 1e12} ps")
    assert rises.size == 8 and falls.size == 8
    assert np.allclose(rises, 80e-12, atol=2e-12)
    assert np.allclose(falls, 32e-12, atol=2e-12)


def test_edge_times_count_ringing_once():
    # ringing at both levels adds crossings but must not add edges or shorten them
    t, v = gate_wave(0.43, 100e-12, 40e-12, 12, seed=11, bounce=0.05)
    rises = measure.edge_times(t, v, 0.16, 1.44, 2 * PERIOD, 10 * PERIOD)
    falls = measure.edge_times(t, v, 1.44, 0.16, 2 * PERIOD, 10 * PERIOD)
    assert rises.size == 8 and falls.size == 8
    assert np.all(rises > 70e-12) and np.all(rises < 95e-12)
    assert np.all(falls > 25e-12) and np.all(falls < 40e-12)


def test_edge_times_reject_a_gate_that_never_swings():
    t, v = gate_wave(0.43, 100e-12, 40e-12, 12, seed=12)
    with pytest.raises(ValueError):
        measure.edge_times(t, 0.5 * v, 0.16, 1.44, 2 * PERIOD, 10 * PERIOD)
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.5, 0.5, 2 * PERIOD, 10 * PERIOD)


# power figures

def test_power_dbm():
    assert measure.power_dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert measure.power_dbm(0.05) == pytest.approx(16.9897, abs=1e-4)
    assert list(measure.power_dbm([1e-3, 0.1])) == pytest.approx([0.0, 20.0])
    with pytest.raises(ValueError):
        measure.power_dbm(0.0)
    with pytest.raises(ValueError):
        measure.power_dbm(float("nan"))
    with pytest.raises(ValueError):
        measure.power_dbm([])


def test_pae():
    # 100 mW out, 250 mW DC, 8 dBm in: (100 - 6.31) / 250
    pin = 1e-3 * 10 ** 0.8
    assert measure.pae_pct(0.1, 0.25, pin) == pytest.approx(37.476, abs=1e-3)
    assert measure.pae_pct(0.1, 0.25, 0.0) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        measure.pae_pct(0.1, 0.0, pin)
    with pytest.raises(ValueError):
        measure.pae_pct(float("nan"), 0.25, pin)


def test_square_law_fit():
    vdd = np.linspace(0.6, 1.8, 13)
    for knee in (0.15, -0.3):
        pout = [measure.power_dbm(0.02 * (x - knee) ** 2) for x in vdd]
        fit = measure.fit_square_law(vdd, pout)
        print(f"knee {knee}: {fit}")
        assert fit["vk"] == pytest.approx(knee, abs=1e-6)
        assert fit["scale_w"] == pytest.approx(0.02, rel=1e-6)
        assert fit["span_db"] == pytest.approx(20 * math.log10((1.8 - knee) / (0.6 - knee)), abs=1e-9)
        assert fit["fit_err_db"] < 1e-6

        # a point moved by 0.5 dB shows as nearly 0.5 dB, less what the fit absorbs
        moved = list(pout)
        moved[6] += 0.5
        fit = measure.fit_square_law(vdd, moved)
        print(f"knee {knee}, one point up 0.5 dB: {fit}")
        assert 0.42 < fit["fit_err_db"] <= 0.5

    with pytest.raises(ValueError):
        measure.fit_square_law([1.0, 1.2], [10.0, 11.0])
    with pytest.raises(ValueError):
        measure.fit_square_law([0.6, 1.2, 1.8], [5.0, float("nan"), 15.0])


def test_worst_in_both_orders():
    assert measure.worst({"m1": 0.4, "m2": -0.1}) == ("m2", -0.1)
    assert measure.worst({"m2": -0.1, "m1": 0.4}) == ("m2", -0.1)
    assert measure.worst([("c1", 2.0), ("c2", 3.0)]) == ("c1", 2.0)
    assert measure.worst([("c2", 3.0), ("c1", 2.0)]) == ("c1", 2.0)
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([("c1", 2.0), ("c2", float("nan"))])


# wrdata files

def test_read_wrdata_from_ngspice():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_rc.txt"), 4)
    assert data.shape == (68, 4)
    assert np.array_equal(data[:, 0], data[:, 2])
    assert data[13, 0] == pytest.approx(1e-9) and data[13, 1] == pytest.approx(1.0)


@pytest.mark.parametrize("name, columns", [
    ("wrdata_missing.txt", 4),
    ("wrdata_garbled.txt", 4),
    ("wrdata_short.txt", 4),
    ("wrdata_ragged.txt", 4),
    ("wrdata_rc.txt", 2),
])
def test_read_wrdata_rejects(name, columns):
    with pytest.raises(ValueError):
        measure.read_wrdata(os.path.join(CASES, name), columns)


# ideal Class-E waveform

def test_ideal_class_e_power():
    t, v, amplitude, phase = ideal_class_e(periods=6, seed=7)
    vdd = measure.average(t, v, 0.0, t[-1])
    v = v / vdd
    feed_current = 1 / vdd
    output_current = amplitude / vdd
    peak = v.max()
    print(f"Class-E: feed/output current {amplitude:.4f}, phase {math.degrees(phase):.2f} deg, peak {peak:.3f} VDD")
    assert peak == pytest.approx(3.562, abs=0.01)

    # Lossless, so the load takes the DC power: R = 2 VDD Idc / Im^2 with VDD = 1.
    load = 2 * feed_current / output_current ** 2
    fundamental = measure.harmonic(t, v, F0, 1, 0.0, t[-1])
    current_phasor = output_current * cmath.exp(1j * (phase - math.pi / 2))
    pout = 0.5 * (fundamental * current_phasor.conjugate()).real
    print(f"Class-E: Pout {pout:.4f} W, analytic {0.5768 / load:.4f} W at R {load:.4f} ohm")
    assert pout == pytest.approx(0.5768 / load, rel=0.01)
    assert measure.pae_pct(pout, feed_current, 0.0) == pytest.approx(100.0, rel=0.01)
