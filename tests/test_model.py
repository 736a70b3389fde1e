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
