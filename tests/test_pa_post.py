# Gate figures of the pa bench

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import pa_post  # noqa: E402

F0 = pa_post.F0
PERIOD = 1 / F0


def gate_record(duty_at, rail=1.6, periods=78):
    """M1's gate from 520 ns, trapezoids of 60 ps rise and 40 ps fall whose duty follows duty_at(k)."""
    start = 520e-9
    t = np.linspace(start, start + periods * PERIOD, periods * 400 + 1)
    corners_t, corners_v = [start], [0.0]
    for k in range(periods):
        begin = start + (k + 0.2) * PERIOD
        end = begin + duty_at(k) * PERIOD
        corners_t += [begin - 30e-12, begin + 30e-12, end - 20e-12, end + 20e-12]
        corners_v += [0.0, rail, rail, 0.0]
    g1 = np.interp(t, corners_t, corners_v)
    return t, g1, np.full_like(t, rail)


def figures(capsys, record):
    t, g1, rail = record
    pa_post.gate(t, g1, rail, t[-1])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_settled_gate_gives_duty_and_edges(capsys):
    found = figures(capsys, gate_record(lambda k: 0.42))
    print(found)
    assert math.isclose(found["duty"], 0.42, abs_tol=2e-3)
    assert math.isclose(found["edge_rise_ps"], 48, abs_tol=2)
    assert math.isclose(found["edge_fall_ps"], 32, abs_tol=2)


def test_drifting_duty_is_left_out(capsys):
    found = figures(capsys, gate_record(lambda k: 0.40 + 0.0002 * k))
    assert "duty" not in found and "edge_rise_ps" not in found


def test_gate_that_never_switches_is_left_out(capsys):
    t, g1, rail = gate_record(lambda k: 0.42)
    found = figures(capsys, (t, 0.3 * g1, rail))
    assert not found


def carrier_record(gain_at):
    """The load's voltage over the last 300 ns before 560 ns, a 1.95 GHz sine of amplitude 8 V times gain_at(t)."""
    t = np.linspace(259e-9, 560e-9, 301 * 400 + 1)
    return t, 8.0 * gain_at(t) * np.sin(2 * np.pi * F0 * t)


def test_steady_carrier_has_no_dip(capsys):
    t, out = carrier_record(lambda t: np.ones_like(t))
    assert pa_post.carrier_dip(t, out, t[-1]) < 0.01


def test_carrier_that_drops_out_in_bursts_shows_its_dip(capsys):
    # 12 ns of carrier, then 8 ns at a hundredth of it (-40 dB), over and over
    t, out = carrier_record(lambda t: np.where((t % 20e-9) < 12e-9, 1.0, 0.01))
    assert pa_post.carrier_dip(t, out, t[-1]) > 35


def test_one_weak_period_in_the_window_is_caught(capsys):
    # two periods 2 dB down, 100 ns before the end, so that one whole period of the reading falls in them
    weak = 560e-9 - 100e-9
    t, out = carrier_record(lambda t: np.where(abs(t - weak) < 1 / F0, 10 ** (-2 / 20), 1.0))
    assert 1.0 < pa_post.carrier_dip(t, out, t[-1]) < 2.5
