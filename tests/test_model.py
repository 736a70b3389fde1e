# Class-E model tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import classe  # noqa: E402

VDD = 1.0
POWER = 0.1


def ideal(cp_scale=1.0, feed_scale=1.0, samples=512):
    design = classe.ideal_design(VDD, POWER)
    return classe.steady_state(classe.ideal_switch(1e-3 * design["r_ohm"]), classe.Drive(1.0, 0.5, 0.0, 0.0),
                               classe.constant_capacitance(cp_scale * design["cp_f"]),
                               classe.ideal_network(design["r_ohm"], feed_scale * design["feed_h"], samples // 2 + 1),
                               VDD, samples)


# ideal finite-feed Class-E

def test_ideal_design_gives_its_power_and_peak():
    result = ideal()
    peak = np.max(result.v) / VDD
    print(f"ideal: {result.pout_w:.5f} W for {POWER} W, peak {peak:.3f} VDD, efficiency {result.efficiency:.4f}")
    assert result.pout_w == pytest.approx(POWER, rel=0.02)
    assert peak == pytest.approx(3.65, abs=0.05)
    assert result.efficiency > 0.99


def test_ideal_design_switches_at_zero_voltage():
    result = ideal()
    before_on = result.v[-4:]
    print(f"ideal: drain before switch-on {before_on} V")
    assert np.all(np.abs(before_on) < 0.02 * VDD)


@pytest.mark.parametrize("cp_scale, feed_scale", [(2.0, 1.0), (0.5, 1.0), (1.0, 2.0), (1.0, -1.0)])
def test_slipped_design_is_caught(cp_scale, feed_scale):
    try:
        result = ideal(cp_scale, feed_scale)
    except ArithmeticError as error:
        print(f"slip Cp x{cp_scale}, L x{feed_scale}: {error}")
        return
    peak = np.max(result.v) / VDD
    switched = abs(result.v[-1]) / VDD
    print(f"slip Cp x{cp_scale}, L x{feed_scale}: {result.pout_w:.4f} W, peak {peak:.3f}, drain at switch-on {switched:.3f}")
    assert abs(result.pout_w / POWER - 1) > 0.1 or abs(peak - 3.65) > 0.2 or switched > 0.1


def test_power_rises_as_the_square_of_the_supply():
    design = classe.ideal_design(VDD, POWER)
    parts = (classe.ideal_switch(1e-3 * design["r_ohm"]), classe.Drive(1.0, 0.5, 0.0, 0.0),
             classe.constant_capacitance(design["cp_f"]), classe.ideal_network(design["r_ohm"], design["feed_h"]))
    low, high = classe.supply_sweep(*parts, [0.5, 1.0], samples=256)
    assert high.pout_w / low.pout_w == pytest.approx(4.0, rel=0.01)


# bad input

def test_bad_parts_are_refused():
    with pytest.raises(ValueError):
        classe.Drive(1.0, 1.2, 0.0, 0.0)
    with pytest.raises(ValueError):
        classe.Capacitance(v=np.array([0.0, 1.0]), c_f=np.array([1e-12, -1e-12]))
    with pytest.raises(ValueError):
        classe.Capacitance(v=np.array([1.0, 0.0]), c_f=np.array([1e-12, 1e-12]))
    with pytest.raises(ValueError):
        classe.Network(z_ohm=np.array([0, 1 + 1j]), out_ohm=np.array([0, math.nan]))
    with pytest.raises(ValueError):
        classe.Switch(gate_v=np.array([0.0, 1.0]), conductance_s=np.array([0.0, -1.0]), isat_a=np.array([0.0, 1.0]),
                      reverse_v=np.array([-1.0, 0.0]), reverse_a=np.array([0.0, 0.0]))
    design = classe.ideal_design(VDD, POWER)
    with pytest.raises(ValueError):
        classe.steady_state(classe.ideal_switch(0.01), classe.Drive(1.0, 0.5, 0.0, 0.0),
                            classe.constant_capacitance(design["cp_f"]),
                            classe.ideal_network(design["r_ohm"], design["feed_h"]), -1.0)


# bench data

def knee_current(drain, g, i_sat, n):
    x = np.maximum(g * drain / i_sat, 0.0)
    return i_sat * x / (1 + x ** n) ** (1 / n)


def test_switch_fit_finds_a_known_knee_in_either_order():
    from tb import model as bench
    drain = np.round(np.arange(bench.DRAIN_LOW, bench.DRAIN_HIGH + 1e-9, bench.DRAIN_STEP), 3)
    current = knee_current(drain, 2.0, 1.0, 3.0)
    forward = bench.fit_switch(drain, current)
    backward = bench.fit_switch(drain[::-1], current[::-1])
    print(f"switch fit: g {forward[0]:.3f} S, Isat {forward[1]:.4f} A, knee {forward[2]:.2f}, rms {forward[3]:.2e}")
    assert forward == pytest.approx(backward, rel=1e-9, abs=1e-12)
    assert forward[0] == pytest.approx(2.0, rel=0.02)
    assert forward[1] == pytest.approx(1.0, rel=0.05)
    assert forward[2] == pytest.approx(3.0, abs=0.5)


def test_square_law_fit_is_the_same_in_either_order():
    from model import measure
    supplies = np.round(np.arange(0.6, 1.8001, 0.1), 3)
    pout = 20 * np.log10(supplies - 0.12) + 14.0 + 0.05 * np.sin(7 * supplies)
    forward = measure.fit_square_law(supplies, pout)
    backward = measure.fit_square_law(supplies[::-1], pout[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)


def core_run(tmp_path, monkeypatch, write):
    from tb import model as bench
    monkeypatch.setattr(bench, "run_ngspice", lambda path, folder, stop, label: write(folder))
    return bench.switch_tables(tmp_path, "header.spice", "netlist.spice", 1.0)


def test_missing_core_data_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="no wrdata file"):
        core_run(tmp_path, monkeypatch, lambda folder: None)


def test_garbled_core_data_fails(tmp_path, monkeypatch):
    from tb import model as bench
    columns = len(bench.GATES) + 2

    # write a drain sweep cut short, then one with text in it
    def short(folder):
        row = " ".join(["0.0"] * columns)
        (folder / "model_core_iv.data").write_text("\n".join([row] * 10) + "\n")

    with pytest.raises(bench.ModelError, match="drain points"):
        core_run(tmp_path, monkeypatch, short)

    def text(folder):
        row = " ".join(["0.0"] * columns)
        (folder / "model_core_iv.data").write_text(row + "\n" + row.replace("0.0", "nan?", 1) + "\n")

    with pytest.raises(ValueError, match="not numeric"):
        core_run(tmp_path, monkeypatch, text)


def test_garbled_board_data_fails(tmp_path, monkeypatch):
    from tb import model as bench
    monkeypatch.setattr(bench, "run_ngspice", lambda path, folder, stop, label: None)
    (tmp_path / "model_board.data").write_text("1.95e9 1 0 1 0\n3.9e9 1 0 1 0\n")
    with pytest.raises(bench.ModelError, match="frequencies"):
        bench.board_network(tmp_path, "header.spice")


def test_bench_outside_signoff_fails():
    import subprocess
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "tb", "model.py")
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "run this bench through signoff" in done.stderr
