# Stress bench sequences

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tb import stress  # noqa: E402


def drive_run():
    runs = [run for run in stress.RUNS if run.name == "drive"]
    assert len(runs) == 1
    return runs[0]


def test_supply_steps_down_and_back_in_two_ns():
    windows, stop, levels = stress.timeline(drive_run())
    names = [name for name, _, _ in windows]
    print(names)
    assert names[-2:] == ["vddpa_down", "vddpa_up"]
    corners = levels["pa"]
    assert [level for _, level in corners] == pytest.approx([0.0, 0.0, -0.2, -0.2, 0.0])
    assert corners[2][0] - corners[1][0] == pytest.approx(2e-9)
    assert corners[4][0] - corners[3][0] == pytest.approx(2e-9)

    # each step starts its own window and holds past its edge, with the RF left running
    for name, start, end in windows[-2:]:
        assert any(abs(time - start) < 1e-15 for time, _ in corners)
        assert end - start == pytest.approx(stress.SUPPLY_EDGE + stress.SUPPLY_HOLD)
    assert levels["rf"][-1][1] == 1
    assert stop == pytest.approx(windows[-1][2])


def test_supply_source_in_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _, _ = stress.deck(drive_run(), [("xpa.xcore.x1", "vds", "xpa.rfout", "xpa.xcore.s2", 10.5)])
    supply = [line for line in text.splitlines() if line.startswith("VPA ")]
    print(supply)
    assert len(supply) == 1
    assert "{vddpa-0.2}" in supply[0] and supply[0].count("{vddpa+0}") == 3
    assert "VPA VDDPA 0 {vddpa}" not in text


def test_other_runs_keep_a_steady_supply():
    for run in stress.RUNS:
        if run.name != "drive":
            _, _, levels = stress.timeline(run)
            assert all(level == 0 for _, level in levels["pa"])
