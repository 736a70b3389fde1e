#!/usr/bin/env python3
# navec model bench

"""Fit the Class-E model to block runs at one corner, and compare it with the whole circuit.

Three runs at the corner, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
- the whole circuit at full power (VDDPA of the corner, 1.8 V), for the transistors' Pout and
  for the drive that the driver gives M1's gate (its level, duty and edges) and the cascode bias;
- the core alone, for the switch's on-conductance and saturation current against its gate level,
  its reverse current, and the drain's capacitance against voltage with the switch off;
- the board alone, for the network's impedance and load transimpedance at each harmonic.
The model then runs from VDDPA 0.6 to 1.8 V. Every figure printed here comes from the model,
except transistor_pout_dbm, which comes from the whole-circuit run.
"""

import csv
import math
import os
import sys
from pathlib import Path

# one thread a run, as for ngspice
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import classe, measure  # noqa: E402
from tb.circuit import RF_PEAK, RunError, circuit_lines, run_ngspice  # noqa: E402

F0 = classe.F0
PERIOD = 1 / F0
RLOAD = 50.0
CYCLES = 10
# VCAS and the duty trim settle by about 500 ns at ss, so stop where the pa bench does
STOP = 560e-9
SAVE_FROM = STOP - (CYCLES + 2) * PERIOD
SAMPLES = 256
HARMONICS = SAMPLES // 2
SUPPLIES = np.round(np.arange(0.6, 1.8001, 0.1), 3)
RIPPLE_V = 0.01

# core tables
GATES = np.round(np.arange(0.30, 2.0001, 0.05), 3)
DRAIN_STEP = 0.05
DRAIN_LOW, DRAIN_HIGH = -1.0, 3.0
CV_VOLTS = np.round(np.arange(0.0, 7.5001, 0.25), 3)


class ModelError(Exception):
    pass


# whole circuit at full power

def whole_deck(header, netlist, data):
    return "\n".join(circuit_lines("navec model: whole circuit at full power", header, netlist) + [
        "Ven ENSRC 0 {vdd}",
        f"Vrf RFSRC 0 sin(0 {RF_PEAK} {F0:.6g})",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(vss) v(xpa.xcore.g1) v(xpa.vdrvi) v(xpa.vcas)",
        f"tran 2p {STOP:.6g} {SAVE_FROM:.6g} 2p",
        "let tend = time[length(time) - 1]",
        "echo \"@end $&tend\"",
        "let g1 = v(xpa.xcore.g1) - v(vss)",
        "let vdrvi = v(xpa.vdrvi) - v(vss)",
        "let vcas = v(xpa.vcas) - v(vss)",
        "set wr_singlescale",
        f"wrdata {data} v(out) g1 vdrvi vcas",
        ".endc",
        ".end",
        "",
    ])


def whole_circuit(folder, header, netlist):
    data = folder / "model_whole.data"
    path = folder / "model_whole.sp"
    path.write_text(whole_deck(header, netlist, data))
    print(f"# run whole: {STOP * 1e9:.0f} ns of the whole circuit at full power, started", flush=True)
    run_ngspice(path, folder, STOP, "whole")
    wave = measure.read_wrdata(data, 5)
    t, out, g1, rail, vcas = wave.T
    stop = t[-1]
    start = stop - CYCLES * PERIOD
    pout = abs(measure.harmonic(t, out, F0, 1, start, stop)) ** 2 / (2 * RLOAD)
    level = measure.average(t, rail, start, stop)
    rises = measure.edge_times(t, g1, 0.1 * level, 0.9 * level, start, stop)
    falls = measure.edge_times(t, g1, 0.9 * level, 0.1 * level, start, stop)
    drive = classe.Drive(vhigh=level, duty=measure.duty_cycle(t, g1, 0.5 * level, start, CYCLES - 1),
                         rise_s=float(np.mean(rises)), fall_s=float(np.mean(falls)))
    return pout, drive, measure.average(t, vcas, start, stop)


# core alone

def core_deck(header, netlist, vcas, data_iv, data_cv):
    lines = [
        "navec model: switch tables of the core",
        f".include {header}",
        f".include {netlist}",
        "",
        f"Vcas vcas 0 {vcas:.6g}",
        "Vd drain 0 0",
        "Vlow low 0 0",
    ]
    # one core for each gate level, all on one swept drain; the last stage passes its supply to G1
    for index, gate in enumerate(GATES):
        lines += [f"Vg{index} g{index} 0 {gate:.6g}",
                  f"Vs{index} drain d{index} 0",
                  f"Xon{index} low d{index} vcas g{index} 0 navec_core"]
    # the off switch, G1 held low by the last stage
    lines += ["Vgoff goff 0 {vdd}", "Vsoff drain doff 0", "Xoff goff doff vcas goff 0 navec_core"]
    # the off switch at each drain voltage, for C(v)
    for index, volts in enumerate(CV_VOLTS):
        lines += [f"Vc{index} c{index} 0 {volts:.6g} ac 1", f"Xc{index} goff c{index} vcas goff 0 navec_core"]
    currents = " ".join(f"i(Vs{index})" for index in range(len(GATES))) + " i(Vsoff)"
    caps = " ".join(f"imag(i(Vc{index}))" for index in range(len(CV_VOLTS)))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc Vd {DRAIN_LOW} {DRAIN_HIGH} {DRAIN_STEP}",
        f"wrdata {data_iv} {currents}",
        f"ac lin 1 {F0:.6g} {F0:.6g}",
        f"wrdata {data_cv} {caps}",
        "echo \"@end 0\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def switch_tables(folder, header, netlist, vcas):
    data_iv = folder / "model_core_iv.data"
    data_cv = folder / "model_core_cv.data"
    path = folder / "model_core.sp"
    path.write_text(core_deck(header, netlist, vcas, data_iv, data_cv))
    print("# run core: switch currents and drain capacitance, started", flush=True)
    run_ngspice(path, folder, 0.0, "core")

    # each sense source's current flows from the swept drain into its core
    iv = measure.read_wrdata(data_iv, len(GATES) + 2)
    drain = iv[:, 0]
    expected = int(round((DRAIN_HIGH - DRAIN_LOW) / DRAIN_STEP)) + 1
    if drain.size != expected:
        raise ModelError(f"{data_iv}: {drain.size} drain points, expected {expected}")
    currents = iv[:, 1:]
    conductance, isat, knee, error = [], [], [], []
    for column in range(len(GATES)):
        g, i_sat, n, rms = fit_switch(drain, currents[:, column])
        conductance.append(g)
        isat.append(i_sat)
        knee.append(n)
        error.append(rms)
    reverse = drain <= 0
    switch = classe.Switch(gate_v=GATES, conductance_s=np.array(conductance), isat_a=np.array(isat),
                           reverse_v=drain[reverse], reverse_a=currents[reverse, -1], knee=np.array(knee))

    cv = one_row(data_cv, len(CV_VOLTS) + 1, F0)
    # the source sinks j w C of its 1 V, so its current's imaginary part is -w C
    capacitance = classe.Capacitance(v=CV_VOLTS, c_f=-cv[0, 1:] / (2 * math.pi * F0))
    return switch, capacitance, float(np.max(error))


def one_row(path, columns, frequency):
    """The single row of a one-frequency wrdata file, checked for its width and frequency."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if table.shape != (1, columns) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: shape {table.shape}, expected one finite row of {columns}")
    if abs(table[0, 0] - frequency) > 1e-3 * frequency:
        raise ModelError(f"{path}: frequency {table[0, 0]:.4g} Hz, expected {frequency:.4g} Hz")
    return table


def fit_switch(drain, current):
    """On-conductance, saturation current and knee of I = Isat x / (1 + x^n)^(1/n), x = g V / Isat.

    g is the slope below 0.1 V; Isat and n are the least squares over the whole forward sweep."""
    forward = drain >= 0
    v, i = drain[forward], current[forward]
    small = (v > 0) & (v <= 0.1 + 1e-9)
    if not np.any(small):
        raise ModelError("no drain point between 0 and 0.1 V")
    g = float(np.sum(i[small] * v[small]) / np.sum(v[small] ** 2))
    if g <= 0 or np.max(i) <= 0:
        return 0.0, 0.0, 2.0, 0.0

    def rms(i_sat, n):
        x = g * v / i_sat
        return float(np.sqrt(np.mean((i_sat * x / (1 + x ** n) ** (1 / n) - i) ** 2)))

    # scan Isat and n on a grid, then refine Isat around the best pair
    best = (math.inf, 0.0, 2.0)
    for n in np.arange(0.75, 8.01, 0.25):
        for i_sat in np.max(i) * np.logspace(-0.05, 1.0, 106):
            error = rms(i_sat, n)
            if error < best[0]:
                best = (error, i_sat, n)
    _, i_sat, n = best
    fine = i_sat * np.linspace(0.98, 1.02, 41)
    i_sat = float(fine[int(np.argmin([rms(x, n) for x in fine]))])
    return g, i_sat, float(n), rms(i_sat, n) / float(np.max(i))


# board alone

def board_deck(header, z_data, dc_data):
    return "\n".join([
        "navec model: board network seen from the drain",
        f".include {header}",
        f".include {ROOT}/tb/board.sp",
        "",
        "Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board",
        "Vrf rfsrc 0 0",
        "Ven ensrc 0 0",
        "Vdrv vdrvsrc 0 {vdd}",
        "Vpa vddpa 0 {vddpa}",
        "* 1 A into RFOUT, back from the chip's VSS",
        "Iin vss rfout dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac lin {HARMONICS} {F0:.6g} {HARMONICS * F0:.6g}",
        "let z = v(rfout) - v(vss)",
        "let t = v(out)",
        f"wrdata {z_data} real(z) imag(z) real(t) imag(t)",
        "ac lin 1 1k 1k",
        "let z = v(rfout) - v(vss)",
        f"wrdata {dc_data} real(z) imag(z)",
        "echo \"@end 0\"",
        ".endc",
        ".end",
        "",
    ])


def board_network(folder, header):
    z_data = folder / "model_board.data"
    dc_data = folder / "model_board_dc.data"
    path = folder / "model_board.sp"
    path.write_text(board_deck(header, z_data, dc_data))
    print("# run board: network at each harmonic, started", flush=True)
    run_ngspice(path, folder, 0.0, "board")
    table = measure.read_wrdata(z_data, 5)
    if table.shape[0] != HARMONICS or abs(table[0, 0] - F0) > 1e-3 * F0:
        raise ModelError(f"{z_data}: {table.shape[0]} frequencies from {table[0, 0]:.4g} Hz, expected {HARMONICS} from f0")
    dc = one_row(dc_data, 3, 1e3)
    z = np.concatenate(([dc[0, 1]], table[:, 1] + 1j * table[:, 2]))
    out = np.concatenate(([0.0], table[:, 3] + 1j * table[:, 4]))
    return classe.Network(z_ohm=z, out_ohm=out, rload_ohm=RLOAD)


# model against transistors

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDDPA"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddpa = float(os.environ["SIGNOFF_VDDPA"])
    print(f"# Class-E model at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    # fit the parameters
    transistor_pout, drive, vcas = whole_circuit(folder, header, netlist)
    switch, capacitance, fit_error = switch_tables(folder, header, netlist, vcas)
    network = board_network(folder, header)
    on = np.interp(drive.vhigh, switch.gate_v, switch.conductance_s)
    saturation = np.interp(drive.vhigh, switch.gate_v, switch.isat_a)
    knee = np.interp(drive.vhigh, switch.gate_v, switch.knee)
    print(f"# drive: G1 {drive.vhigh:.4f} V, duty {drive.duty:.4f}, rise {drive.rise_s * 1e12:.1f} ps, "
          f"fall {drive.fall_s * 1e12:.1f} ps; VCAS {vcas:.4f} V")
    print(f"# switch at G1's level: Ron {1 / on:.4f} ohm, Isat {saturation:.4f} A, knee {knee:.2f}, fit within "
          f"{100 * fit_error:.2f}% of the largest current at every gate level")
    print(f"# Cp: {1e12 * capacitance.charge(0.0)[1]:.3f} pF at 0 V, {1e12 * capacitance.charge(vddpa)[1]:.3f} pF "
          f"at {vddpa:g} V, {1e12 * capacitance.charge(3 * vddpa)[1]:.3f} pF at {3 * vddpa:g} V")
    print(f"# network at f0: {network.z_ohm[1].real:.3f} {network.z_ohm[1].imag:+.3f}j ohm; "
          f"at 2 f0: {network.z_ohm[2].real:.3f} {network.z_ohm[2].imag:+.3f}j ohm; DC {network.z_ohm[0].real:.4f} ohm")

    # sweep the supply
    results = classe.supply_sweep(switch, drive, capacitance, network, SUPPLIES, SAMPLES)
    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vddpa_v", "pout_dbm", "drain_efficiency_pct", "h2_dbc", "phase_deg", "peak_v"])
        for result in results:
            writer.writerow([f"{result.vddpa:.3f}", f"{result.pout_dbm:.4f}", f"{100 * result.efficiency:.3f}",
                             f"{result.harmonic_dbc(2):.3f}", f"{result.phase_deg:.3f}", f"{np.max(result.v):.4f}"])
            print(f"# model at VDDPA {result.vddpa:.2f} V: {result.pout_dbm:7.3f} dBm, drain efficiency "
                  f"{100 * result.efficiency:5.1f}%, peak {np.max(result.v):.3f} V")
    fit = measure.fit_square_law(SUPPLIES, [result.pout_dbm for result in results])

    # compare at the corner's supply, and convert supply ripple to AM and PM there
    full = classe.steady_state(switch, drive, capacitance, network, vddpa, SAMPLES, start=results[-1].v)
    am, pm, spur = classe.supply_ripple(switch, drive, capacitance, network, vddpa - 0.01, RIPPLE_V,
                                        samples=SAMPLES, start=full.v)
    print(f"transistor_pout_dbm = {measure.power_dbm(transistor_pout):.4f}")
    print(f"pout_dbm = {full.pout_dbm:.4f}")
    print(f"pout_err_db = {abs(full.pout_dbm - measure.power_dbm(transistor_pout)):.4f}")
    print(f"ctrl_span_db = {fit['span_db']:.4f}")
    print(f"ctrl_fit_err_db = {fit['fit_err_db']:.4f}")
    print(f"ctrl_vk_v = {fit['vk']:.4f}")
    print(f"am_db_per_v = {am:.4f}")
    print(f"pm_deg_per_v = {pm:.4f}")
    print(f"# a {1e3 * RIPPLE_V:g} mV ripple on VDDPA near full power gives spurs at {spur:.1f} dBc")
    print(f"ripple_spur_dbc = {spur:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RunError, ValueError, ArithmeticError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
