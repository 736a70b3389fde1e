# GMSK record tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import gmsk  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SWEEP = os.path.join(CASES, "gmsk_sweep.csv")

# a 1 kHz bin grid, so that every test tone sits on a bin
RATE = 4.0e6
SAMPLES = 4000


def tones(*pairs):
    """Sum of tones, each given as (offset in Hz, power in W into 50 ohm)."""
    t = np.arange(SAMPLES) / RATE
    return sum(math.sqrt(2 * gmsk.RLOAD * power) * np.exp(2j * math.pi * offset * t) for offset, power in pairs)


# analyser filter

def test_filter_is_3_db_down_at_half_its_bandwidth():
    half = gmsk.filter_response(gmsk.RBW / 2)
    print(f"filter at RBW/2: {20 * math.log10(half):.3f} dB")
    assert gmsk.filter_response(0.0) == 1.0
    assert 20 * math.log10(half) == pytest.approx(-3.01, abs=0.01)
    assert gmsk.filter_response(-gmsk.RBW / 2) == half


# known tones

def test_carrier_reads_its_power_in_the_carrier_bin():
    analyser = gmsk.Analyser(tones((0.0, 0.05)), RATE)
    print(f"carrier: {analyser.power_w(0.0):.6f} W of 0.05 W")
    assert analyser.power_w(0.0) == pytest.approx(0.05, rel=1e-6)
    skirt = 20 * np.log10(gmsk.filter_response(np.array(gmsk.OFFSETS)))
    print(f"carrier at the offsets: {analyser.regrowth_db()} dB, filter skirt {skirt} dB")
    assert analyser.regrowth_db() == pytest.approx(skirt, abs=0.01)


def test_two_tones_read_their_relative_level_on_the_right_side():
    analyser = gmsk.Analyser(tones((0.0, 0.05), (400e3, 0.05e-4)), RATE)
    upper, lower = analyser.relative_db([400e3, -400e3])
    print(f"tone at +400 kHz: {upper:.3f} dB, mirror at -400 kHz: {lower:.1f} dB")
    assert upper == pytest.approx(-40.0, abs=0.01)
    assert lower < -95


def test_regrowth_takes_the_worse_side_in_both_orders():
    for high, low in ((200e3, -200e3), (-200e3, 200e3)):
        analyser = gmsk.Analyser(tones((0.0, 0.05), (high, 0.05e-3), (low, 0.05e-5)), RATE)
        regrowth = analyser.regrowth_db()
        print(f"-30 dB at {high / 1e3:+.0f} kHz, -50 dB at {low / 1e3:+.0f} kHz: {regrowth[0]:.2f} dB")
        assert regrowth[0] == pytest.approx(-30.0, abs=0.01)


def test_gate_reads_only_its_own_samples():
    amplitude = np.where(np.arange(SAMPLES) < SAMPLES // 2, 1.0, 2.0)
    quarter = SAMPLES // 4
    first = np.zeros(SAMPLES, dtype=bool)
    first[quarter // 2:quarter] = True
    second = np.roll(first, SAMPLES // 2)
    readings = [gmsk.Analyser(amplitude, RATE, gate).power_w(0.0) for gate in (first, second)]
    print(f"gated halves: {readings[0]:.5f} and {readings[1]:.5f} W")
    assert readings[0] == pytest.approx(1.0 / 100, rel=1e-3)
    assert readings[1] == pytest.approx(4.0 / 100, rel=1e-3)


def test_analyser_refuses_bad_input():
    with pytest.raises(ValueError):
        gmsk.Analyser(np.array([1.0, np.nan, 1.0]), RATE)
    with pytest.raises(ValueError):
        gmsk.Analyser(np.ones(8), RATE, np.zeros(8, dtype=bool))
    with pytest.raises(ValueError):
        gmsk.Analyser(np.ones(8), RATE, np.ones(7, dtype=bool))


# GMSK source

def test_run_of_ones_sits_a_quarter_symbol_rate_above_the_carrier():
    for sign in (1.0, -1.0):
        phase = gmsk.gmsk_phase(np.full(64, sign))
        middle = slice(16 * gmsk.OVERSAMPLE, 48 * gmsk.OVERSAMPLE)
        frequency = np.mean(np.diff(phase[middle])) * gmsk.SAMPLE_RATE / (2 * math.pi)
        print(f"run of {sign:+.0f}: {frequency / 1e3:.3f} kHz")
        assert frequency == pytest.approx(sign * gmsk.SYMBOL_RATE / 4, rel=1e-6)


def bandwidth_99(bt):
    samples = np.exp(1j * gmsk.gmsk_phase(gmsk.random_symbols(4096), bt=bt))
    power = np.abs(np.fft.fft(samples)) ** 2
    frequency = np.abs(np.fft.fftfreq(samples.size, 1 / gmsk.SAMPLE_RATE))
    order = np.argsort(frequency)
    inside = np.cumsum(power[order]) / power.sum()
    return 2 * frequency[order][np.searchsorted(inside, 0.99)] / gmsk.SYMBOL_RATE


def test_gmsk_occupies_its_published_99_percent_bandwidth():
    # 99% bandwidths in bit rates from Murota and Hirade, "GMSK Modulation for Digital Mobile Radio
    # Telephony", table of occupied bandwidth; a very wide BT is plain MSK
    for bt, expected in ((0.2, 0.79), (0.25, 0.86), (0.5, 1.04), (100.0, 1.20)):
        measured = bandwidth_99(bt)
        print(f"BT {bt}: 99% in {measured:.3f} bit rates, published {expected}")
        assert measured == pytest.approx(expected, abs=0.02)
    record = bandwidth_99(gmsk.BT)
    print(f"BT {gmsk.BT}: 99% in {record:.3f} bit rates")
    assert 0.86 < record < 1.04


def test_gmsk_refuses_symbols_other_than_plus_and_minus_one():
    with pytest.raises(ValueError):
        gmsk.gmsk_phase([1.0, 0.0, -1.0])


def test_symbols_repeat_with_the_seed():
    assert np.array_equal(gmsk.random_symbols(100), gmsk.random_symbols(100))
    assert not np.array_equal(gmsk.random_symbols(100), gmsk.random_symbols(100, gmsk.SEED + 1))


# interpolation and envelope

def test_pchip_passes_its_points_and_keeps_their_shape():
    x = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
    y = np.array([7.0, 11.4, 14.1, 16.0, 16.0])
    curve = gmsk.pchip(x, y)
    fine = np.linspace(0.6, 1.8, 1201)
    assert np.allclose(curve(x), y)
    assert np.all(np.diff(curve(fine)) >= -1e-12)
    assert np.max(curve(fine)) <= 16.0 + 1e-12
    assert np.allclose(gmsk.pchip(x, 3 * x - 1)(fine), 3 * fine - 1)


def test_envelope_follows_the_sweep():
    sweep = gmsk.read_sweep(SWEEP)
    vddpa = np.array([0.6, 1.2, 1.8])
    samples = gmsk.envelope(vddpa, np.zeros(3), sweep)
    power_dbm = 10 * np.log10(np.abs(samples) ** 2 / (2 * gmsk.RLOAD) / 1e-3)
    print(f"envelope: {power_dbm} dBm, {np.degrees(np.angle(samples))} deg")
    assert np.allclose(power_dbm, [7.0, 14.1, 17.6])
    assert np.allclose(np.degrees(np.angle(samples)), [2.0, 16.0, 29.0])


def test_ramp_without_am_or_pm_reads_the_steady_spectrum():
    flat = (np.array([0.6, 1.2, 1.8]), np.full(3, 17.6), np.full(3, 29.0))
    readings = {}
    for name, (vddpa, gate) in (("ramp", gmsk.ramp_record()), ("steady", gmsk.steady_record())):
        samples = gmsk.envelope(vddpa, gmsk.gmsk_phase(gmsk.random_symbols(vddpa.size // gmsk.OVERSAMPLE)), flat)
        assert np.allclose(np.abs(samples), math.sqrt(2 * gmsk.RLOAD * 1e-3 * 10 ** 1.76))
        readings[name] = gmsk.Analyser(samples, gmsk.SAMPLE_RATE, gate).regrowth_db()
    print(f"flat sweep: ramp {readings['ramp']}, steady {readings['steady']} dB")
    assert readings["ramp"][:2] == pytest.approx(readings["steady"][:2], abs=1.5)
    assert -40 < readings["steady"][0] < -30


def test_ramp_gate_covers_the_rising_ramps_only():
    vddpa, gate = gmsk.ramp_record()
    assert np.count_nonzero(gate) == gmsk.CYCLES * gmsk.RAMP_SYMBOLS * gmsk.OVERSAMPLE
    assert np.all(np.diff(vddpa)[gate[:-1] & gate[1:]] > 0)
    assert vddpa.min() == gmsk.VDDPA_LOW and vddpa.max() <= gmsk.VDDPA_HIGH


# sweep file

@pytest.mark.parametrize("name", ["gmsk_sweep_garbled.csv", "gmsk_sweep_short.csv", "gmsk_sweep_columns.csv",
                                  "gmsk_sweep_ragged.csv", "gmsk_sweep_missing.csv"])
def test_bad_sweep_fails(name):
    with pytest.raises(gmsk.SweepError) as error:
        gmsk.read_sweep(os.path.join(CASES, name))
    print(f"{name}: {error.value}")


def test_script_exits_non_zero_without_a_sweep(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "gmsk.py"),
                             "--sweep", os.path.join(CASES, "gmsk_sweep_missing.csv"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "no model sweep" in result.stderr
    assert not (tmp_path / "gmsk.png").exists()
