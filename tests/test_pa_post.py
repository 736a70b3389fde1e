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
