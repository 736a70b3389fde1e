# Duty trim loop margin

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import trim  # noqa: E402


def integrator_with_pole(gain_hz, pole_hz):
    """Loop gain of an integrator crossing near gain_hz with one further pole."""
    return lambda f: gain_hz / (1j * f) / (1 + 1j * f / pole_hz)


def exact_margin(loop):
    # bisect |T| = 1 on a log scale
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def waveforms(loop):
    """Driven and returned sides of a break, with every tone of the bench injected at once."""
    time = np.arange(0, trim.WINDOW_START + trim.WINDOW, 0.05e-9)
    driven = np.full_like(time, 0.8)
    returned = np.full_like(time, 0.8)
    for frequency in trim.frequencies():
        gain = loop(frequency)
        # injected = driven - returned, returned = -T driven
        drive = trim.AMPLITUDE / (1 + gain)
        driven += abs(drive) * np.sin(2 * math.pi * frequency * time + cmath.phase(drive))
        back = -gain * drive
        returned += abs(back) * np.sin(2 * math.pi * frequency * time + cmath.phase(back))
    return time, returned, driven


@pytest.mark.parametrize("gain_hz, pole_hz", [(1.5e6, 20e6), (0.9e6, 60e6), (4e6, 8e6)])
def test_margin_of_a_known_loop(gain_hz, pole_hz):
    print(f"integrator {gain_hz / 1e6:g} MHz, pole {pole_hz / 1e6:g} MHz")
    loop = integrator_with_pole(gain_hz, pole_hz)
    crossover, expected = exact_margin(loop)
    found_crossover, found = trim.margin(trim.loop_gain(*waveforms(loop)))
    assert found == pytest.approx(expected, abs=3)
    assert found_crossover == pytest.approx(crossover, rel=0.15)


def test_sign_of_the_loop_is_kept():
    # a loop of the wrong sign has 180 degrees less margin, and must not read as the same
    loop = integrator_with_pole(1.5e6, 20e6)
    _, right = trim.margin(trim.loop_gain(*waveforms(loop)))
    _, wrong = trim.margin(trim.loop_gain(*waveforms(lambda f: -loop(f))))
    assert abs(right - wrong) > 150


def test_no_crossing_is_undecided():
    with pytest.raises(trim.TrimError):
        trim.margin(trim.loop_gain(*waveforms(integrator_with_pole(1e9, 1e12))))


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "trim.data"
    path.write_text("0 0.8\n1e-9 0.8 0.8 0.1\n")
    with pytest.raises(trim.TrimError):
        trim.read_data(path)


def test_device_gated_by_vtrim_is_broken():
    text = "\n".join([
        ".subckt navec_driver IN DIN VSS",
        "XNDT dr vtrim VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8",
        "XNAV vtrim avg tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4",
        ".ends navec_driver",
    ])
    broken, device = trim.broken_netlist(text)
    assert device == "XNDT"
    assert "XNDT dr vtrim_loop VSS VSS" in broken
    assert "Binject vtrim_loop vtrim" in broken


def test_two_trim_devices_are_refused():
    text = "\n".join([
        ".subckt navec_driver IN DIN VSS",
        "XNDT dr vtrim VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8",
        "XNDU dr vtrim VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8",
        ".ends navec_driver",
    ])
    with pytest.raises(trim.TrimError):
        trim.broken_netlist(text)


def test_least_margin_over_every_crossing():
    # gain falls through 0 dB, comes back above it and falls again, with less phase margin the second time
    magnitudes = [4.0, 0.5, 0.5, 2.0, 0.5, 0.25]
    phases = [-100, -110, -120, -140, -160, -170]
    gains = [(frequency, magnitude * cmath.exp(1j * math.radians(phase)))
             for frequency, magnitude, phase in zip(trim.frequencies(), magnitudes, phases)]
    crossover, found = trim.margin(gains)
    print(f"least margin {found:.1f} deg at {crossover / 1e6:.2f} MHz")
    assert found < 35
    assert crossover > trim.frequencies()[3]


def test_clean_tones_pass_the_check():
    time, returned, driven = waveforms(integrator_with_pole(1.5e6, 20e6))
    trim.check_tones(time, returned, driven)


def test_settling_drift_is_refused():
    # an exponential settling of the operating point on both sides, which no polynomial fits exactly
    time, returned, driven = waveforms(integrator_with_pole(1.5e6, 20e6))
    settling = 0.05 * np.exp(-(time - trim.WINDOW_START) / 150e-9)
    with pytest.raises(trim.TrimError):
        trim.check_tones(time, returned + settling, driven + settling)
