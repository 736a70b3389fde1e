#!/usr/bin/env python3
# navec load-pull at tt

import csv
import itertools
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402
from tb.circuit import PIN_W  # noqa: E402

F0 = 1.95e9
W0 = 2 * math.pi * F0
VDD = 1.8
VDDPA = 1.8
P_DRAIN = 0.140
PDRIVER_W = 0.012
TRAP_L = 2e-9
TRAP_C = 1 / ((2 * W0) ** 2 * TRAP_L)
CSER = 10e-12
LBOND = 0.25e-9
WORKERS = int(os.environ.get("LOADPULL_WORKERS", "3"))
OUT = os.path.join(ROOT, "build", "loadpull")
DRAWN = os.path.join(ROOT, "build", "extracted", "navec_core_merged.spice")
# R and X/R of the point whose network is the default of tb/board.sp
BOARD_POINT = (14, -0.15)
DRAWN_OUT = os.path.join(ROOT, "build", "loadpull_drawn")
DOC = os.path.join(ROOT, "doc")
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")

DECK = """* navec load-pull point
.lib {lib} tt
.include {core}
.include {root}/tb/board.sp
.temp 27
.options method=gear reltol=1e-3
.param vdd={vdd} vddpa={vddpa}
Vdrv vdrvsrc 0 {{vdd}}
Vpa vddpa 0 {{vddpa}}
Vcas vcasr vss {{0.97*vdd}}
Rcas vcasr vcas 50
Ccas vcas vss 100p
Vdin dsrc vss pulse({{vdd}} 0 0 30p 30p {on_time} {period})
Rdin dsrc din 5
Rrf rfin 0 1meg
Ren en 0 1meg
Xcore din rfout vcas vdrv vss navec_core {core_params}
Xboard rfin rfout en vdrv vss 0 0 vdrvsrc vddpa out board
+ lfeed={lfeed} cser={cser} lser={lser} ltrap={ltrap} ctrap={ctrap} cshunt={cshunt}
.control
set num_threads=1
tran 2p {t_stop} {t_save} 2p
wrdata {data} v(out) i(vpa) i(vdrv) v(xcore.g1) v(rfout) v(vcas) v(vss)
.endc
.end
"""

COSS_DECK = """* navec drain capacitance
.lib {lib} tt
.include {root}/ip/navec_core.sp
.temp 27
.param vdd={vdd}
Vdrv vdrv 0 {{vdd}}
Vcas vcas 0 {{0.97*vdd}}
Vdin din 0 {{vdd}}
Vd rfout 0 dc 1.8 ac 1
Xcore din rfout vcas vdrv 0 navec_core lmim={lmim}
Vm a 0 dc 1.8 ac 1
Xc1 a m sky130_fd_pr__cap_mim_m3_1 W=30 L={lmim}
Xc2 m 0 sky130_fd_pr__cap_mim_m3_1 W=30 L={lmim}
Rm m 0 10k
.control
set num_threads=1
let index = 0
while index < {count}
  let volts = {first} + {step}*index
  alter vd dc = volts
  alter vm dc = volts
  ac lin 1 {f0} {f0}
  let total = imag(-i(vd))/(2*3.141592653589793*{f0})
  let pair = imag(-i(vm))/(2*3.141592653589793*{f0})
  echo "coss $&volts $&total $&pair"
  destroy
  let index = index + 1
end
.endc
.end
"""


def spiceinit(folder):
    # use W/nf for the kit's binning, as the kit's own start-up file does
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run_deck(folder, text):
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")


def start_point():
    # classic 50% duty equations, then the 42% duty solution
    r50 = 1.365 * VDDPA ** 2 / P_DRAIN
    r42 = 1.07 * VDDPA ** 2 / P_DRAIN
    return {
        "r50": r50,
        "cp50": 0.685 / (W0 * r50),
        "lfeed50": 0.732 * r50 / W0,
        "vpk50": 3.65 * VDDPA,
        "r42": r42,
        "x42": 0.34 * r42,
        "cp42": 1.0 / (W0 * r42),
        "vpk42": 3.15 * VDDPA,
        "ipk42": 3.66 * VDDPA * W0 / (W0 * r42),
    }


def network(resistance, reactance):
    # shunt C at the 50 ohm load sets R, the series L sets X, the trap is fixed at 2 f0
    q = math.sqrt(50 / resistance - 1)
    b_trap = -1 / (W0 * TRAP_L - 1 / (W0 * TRAP_C))
    cshunt = (q / 50 - b_trap) / W0
    if cshunt <= 0:
        return None
    x_shunt = -resistance * q
    lser = (reactance - x_shunt + 1 / (W0 * CSER) - W0 * LBOND) / W0
    if lser <= 0:
        return None
    return {"cshunt": cshunt, "lser": lser, "cser": CSER, "ltrap": TRAP_L, "ctrap": TRAP_C,
            "lfeed": 0.732 * resistance / W0}


def simulate(point):
    resistance, ratio, lmim, duty = point
    values = network(resistance, ratio * resistance)
    if values is None:
        return None
    period = 1 / F0

    # a MIM length of 0 stands for the drawn core, whose Cp is fixed by its layout
    if lmim:
        core, core_params = os.path.join(ROOT, "ip", "navec_core.sp"), f"lmim={lmim}"
        folder = os.path.join(OUT, f"r{resistance:g}_x{ratio:g}_c{lmim:g}_d{duty:g}")
    else:
        core, core_params = DRAWN, ""
        folder = os.path.join(DRAWN_OUT, f"r{resistance:g}_x{ratio:g}_d{duty:g}")
    data = os.path.join(folder, "wave.txt")
    periods_run = 48
    text = DECK.format(lib=LIB, root=ROOT, core=core, core_params=core_params, vdd=VDD, vddpa=VDDPA, data=data,
                       on_time=f"{duty * period - 30e-12:.4e}", period=f"{period:.6e}",
                       t_stop=f"{periods_run * period:.6e}", t_save=f"{(periods_run - 12) * period:.6e}",
                       **{key: f"{value:.5e}" for key, value in values.items()})
    run_deck(folder, text)
    wave = measure.read_wrdata(data, 14)
    t = wave[:, 0]
    t_stop = t[-1]
    t_start = t_stop - 10 * period
    vout1 = abs(measure.harmonic(t, wave[:, 1], F0, 1, t_start, t_stop))
    vout2 = abs(measure.harmonic(t, wave[:, 1], F0, 2, t_start, t_stop))
    pout = vout1 ** 2 / 100
    ipa = -measure.average(t, wave[:, 3], t_start, t_stop)
    idrv = -measure.average(t, wave[:, 5], t_start, t_stop)
    pdc = VDDPA * ipa + VDD * idrv + PDRIVER_W
    gate = wave[:, 7] - wave[:, 13]
    on = measure.average(t, (gate > VDD / 2).astype(float), t_start, t_stop)
    window = (t >= t_start) & (t <= t_stop)
    vpk = float(np.max(wave[window, 9]))
    vgd = float(np.max(wave[window, 9] - wave[window, 11]))
    bounce = float(np.max(np.abs(wave[window, 13])))
    return {
        "r_ohm": resistance, "x_over_r": ratio, "lmim_um": lmim, "duty_set": duty, "duty": on,
        "pout_dbm": measure.power_dbm(pout), "pdc_mw": 1e3 * pdc,
        "eff_pct": 100 * pout / (VDDPA * ipa), "pae_pct": measure.pae_pct(pout, pdc, PIN_W),
        "h2_dbc": 20 * math.log10(vout2 / vout1), "vpk_v": vpk, "vgd_v": vgd, "bounce_v": bounce,
        **{key: value for key, value in values.items()},
    }


def drain_capacitance(lmim):
    folder = os.path.join(OUT, f"coss_{lmim:g}")
    count, first, step = 25, 0.2, 0.25
    run_deck(folder, COSS_DECK.format(lib=LIB, root=ROOT, vdd=VDD, lmim=lmim, count=count,
                                      first=first, step=step, f0=F0))
    rows = []
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            if line.startswith("coss "):
                rows.append([float(word) for word in line.split()[1:4]])
    if len(rows) != count:
        raise RuntimeError(f"drain capacitance: {len(rows)} of {count} points in {folder}/run.log")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def sweep(grid, label):
    print(f"{label}: simulating {len(grid)} points on {WORKERS} workers", flush=True)
    rows = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for index, row in enumerate(pool.map(simulate, grid)):
            if row is not None:
                rows.append(row)
            if (index + 1) % 50 == 0:
                print(f"  {index + 1} of {len(grid)} done", flush=True)
    return rows


def usable(row):
    # keep 1 V of Vgd and 3 dB of H2 for the corners and the transients, and the driver's duty window
    return row["vgd_v"] <= 4.5 and row["h2_dbc"] <= -33 and 0.40 <= row["duty"] <= 0.45


def best(rows):
    candidates = [row for row in rows if usable(row)]
    if not candidates:
        raise SystemExit("no load-pull point meets the Vgd and H2 margins")
    return max(candidates, key=lambda row: row["pae_pct"])


def around(value, step, count, low):
    return sorted({round(max(low, value + step * offset), 4) for offset in range(-count, count + 1)})


def capacitance_table(lmims):
    table = []
    for lmim in lmims:
        volts, total, pair = drain_capacitance(lmim)
        at_vdd = int(np.argmin(np.abs(volts - VDDPA)))
        coss = total[at_vdd] - pair[at_vdd] - 80e-15
        table.append({"lmim_um": lmim, "cp_pf": 1e12 * total[at_vdd], "coss_pf": 1e12 * coss,
                      "mim_pf": 1e12 * pair[at_vdd], "coss_frac": coss / total[at_vdd]})
    return table


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(rows, chosen, caps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    same = [row for row in rows if row["x_over_r"] == chosen["x_over_r"] and row["lmim_um"] == chosen["lmim_um"]
            and row["duty_set"] == chosen["duty_set"]]
    same.sort(key=lambda row: row["r_ohm"])
    left.plot([row["r_ohm"] for row in same], [row["pout_dbm"] for row in same], "o-", label="Pout (dBm)")
    left.plot([row["r_ohm"] for row in same], [row["pae_pct"] for row in same], "s-", label="PAE (%)")
    left.set_xlabel("fundamental load R (ohm)")
    left.set_title("load sweep at the chosen Cp and duty", fontsize=9)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    same = [row for row in rows if row["x_over_r"] == chosen["x_over_r"] and row["r_ohm"] == chosen["r_ohm"]
            and row["duty_set"] == chosen["duty_set"]]
    cp_of = {cap["lmim_um"]: cap["cp_pf"] for cap in caps}
    same = sorted([row for row in same if row["lmim_um"] in cp_of], key=lambda row: row["lmim_um"])
    right.plot([cp_of[row["lmim_um"]] for row in same], [row["pae_pct"] for row in same], "s-", label="PAE (%)")
    right.plot([cp_of[row["lmim_um"]] for row in same], [row["pout_dbm"] for row in same], "o-", label="Pout (dBm)")
    coss = caps[0]["coss_pf"]
    right.axvline(coss, color="k", linestyle="--", label=f"M2 Coss {coss:.2f} pF")
    right.set_xlabel("Cp at VDDPA = M2 Coss + MIM pair + wire (pF)")
    right.set_title("Cp sweep at the chosen load", fontsize=9)
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def best_table(rows, keys):
    # the eight usable points of highest PAE
    top = sorted([row for row in rows if usable(row)], key=lambda row: -row["pae_pct"])[:8]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(keys)]
    for row in top:
        lines.append("   * - " + "\n     - ".join(f"{row[key]:.3g}" for key in keys))
    return lines


def report(start, rows, chosen, caps, path):
    keys = ["r_ohm", "x_over_r", "lmim_um", "duty", "pout_dbm", "pae_pct", "eff_pct", "h2_dbc", "vpk_v", "vgd_v"]
    lines = [
        "Load-pull of the switch core",
        "============================",
        "",
        "This record is generated by ``make loadpull`` (tb/loadpull.py); edit the script, not this file.",
        "The sweep takes about 25 minutes on 3 threads, and ``python3 tb/loadpull.py --report`` rewrites",
        "this record from the last sweep's points in build/loadpull/results.csv.",
        "It comes from the schematic of navec_core at tt (27 C, VDRV 1.8 V, VDDPA 1.8 V) with the network of",
        "tb/board.sp, its Q of 20 parts, the drain bondwires and the 0.1 nH ground return in place. DIN is",
        "driven by a bench pulse through 5 ohms, so the PAE here counts the core's last inverter and an",
        f"estimate of {PDRIVER_W * 1e3:.0f} mW for the rest of the driver, and the 8 dBm available input.",
        "",
        "Start point",
        "-----------",
        "",
        "The design equations for 50% duty give R = 1.365 VDD^2/P, Cp = 0.685/(wR) and L = 0.732 R/w,",
        f"which for 140 mW at the drain are R = {start['r50']:.1f} ohm, Cp = {start['cp50'] * 1e12:.2f} pF,",
        f"L = {start['lfeed50'] * 1e9:.2f} nH and a peak of {start['vpk50']:.2f} V. At 42% duty the same",
        f"equations give R = {start['r42']:.1f} ohm, X = +{start['x42']:.1f} ohm, Cp = {start['cp42'] * 1e12:.2f} pF",
        f"and a peak of {start['vpk42']:.2f} V. The sweep runs R, X/R, the MIM length (Cp) and the set duty",
        "around the 42% point, and then refines around the best point. The feed inductor follows",
        "L = 0.732 R/w, and the 2f0 trap stays fixed.",
        "",
        "Best points",
        "-----------",
        "",
        "Points that keep Vgd(M2) within 4.5 V, H2 at or below -33 dBc and the duty measured at M1's gate",
        "within the driver's 0.40 to 0.45, by PAE.",
        "",
    ]
    lines += best_table(rows, keys)
    lines += [
        "",
        "Cp against M2's output capacitance",
        "----------------------------------",
        "",
        "Drain capacitance at VDDPA = 1.8 V from an AC run with the switch off and VCAS = 0.97 VDRV. M2's",
        "share leaves out the MIM pair and the 80 fF drain wire estimate.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - lmim_um\n     - cp_pf\n     - coss_pf\n     - mim_pf\n     - coss_frac",
    ]
    for cap in caps:
        lines.append("   * - " + "\n     - ".join(f"{cap[key]:.3g}" for key in
                                                 ["lmim_um", "cp_pf", "coss_pf", "mim_pf", "coss_frac"]))
    chosen_cap = [cap for cap in caps if cap["lmim_um"] == chosen["lmim_um"]][0]
    lines += [
        "",
        "Choice",
        "------",
        "",
        f"The chosen point is R = {chosen['r_ohm']:g} ohm, X/R = {chosen['x_over_r']:g}, MIM length "
        f"{chosen['lmim_um']:g} um and a measured duty of {chosen['duty']:.3f}: Pout {chosen['pout_dbm']:.2f} dBm, "
        f"PAE {chosen['pae_pct']:.1f}%, H2 {chosen['h2_dbc']:.1f} dBc and a drain peak of {chosen['vpk_v']:.2f} V.",
        f"There M2 supplies {chosen_cap['coss_pf']:.2f} pF of the {chosen_cap['cp_pf']:.2f} pF of Cp "
        f"({100 * chosen_cap['coss_frac']:.0f}%), and the MIM pair makes up the rest, so M2's output capacitance fits",
        "inside Cp. The network values of this point were the first defaults of tb/board.sp, which now holds",
        "the drawn core's load (see \"Load-pull of the drawn core\"):",
        "",
        f"lfeed = {chosen['lfeed'] * 1e9:.3g} nH, cser = {chosen['cser'] * 1e12:.3g} pF, "
        f"lser = {chosen['lser'] * 1e9:.3g} nH, ltrap = {chosen['ltrap'] * 1e9:.3g} nH, "
        f"ctrap = {chosen['ctrap'] * 1e12:.3g} pF, cshunt = {chosen['cshunt'] * 1e12:.3g} pF.",
        "",
        f"Note that the best load lies below the 42% solution's R, with X/R = {chosen['x_over_r']:g} in place of",
        "+0.34. The cascode's middle node adds a large capacitance while the drain is below VCAS less a",
        "threshold, so the effective Cp over the swing is larger than its value at VDDPA, which the classic",
        "waveform does not hold. Every point of the sweep is in build/loadpull/results.csv after the run.",
        "",
        ".. image:: loadpull.png",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def read_csv(path):
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing; run the sweep first")
    with open(path, newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"{path} holds no points")
    return rows


def drawn_report(rows, chosen, board, path):
    keys = ["r_ohm", "x_over_r", "duty", "pout_dbm", "pae_pct", "eff_pct", "h2_dbc", "vpk_v", "vgd_v"]
    lines = [
        "Load-pull of the drawn core",
        "===========================",
        "",
        "This record is generated by ``python3 tb/loadpull.py --drawn`` (part of ``make loadpull``); edit the",
        "script, not this file. It repeats the sweep of \"Load-pull of the switch core\" on the drawn core's",
        "extracted netlist (build/extracted/navec_core_merged.spice, from ``make``), whose Cp is fixed by the",
        "layout, so only R, X/R and the set duty are swept. The conditions are the same: tt, 27 C, VDRV 1.8 V,",
        "VDDPA 1.8 V, the network of tb/board.sp with its Q of 20 parts, and DIN from a bench pulse through",
        "5 ohms.",
        "",
        "Points that keep Vgd(M2) within 4.5 V, H2 at or below -33 dBc and the duty at M1's gate within 0.40",
        "to 0.45, by PAE:",
        "",
    ]
    lines += best_table(rows, keys)
    lines += [
        "",
        f"The best point is R = {chosen['r_ohm']:g} ohm and X/R = {chosen['x_over_r']:g} at a measured duty of "
        f"{chosen['duty']:.3f}: Pout {chosen['pout_dbm']:.2f} dBm, PAE {chosen['pae_pct']:.1f}%, H2 "
        f"{chosen['h2_dbc']:.1f} dBc and a drain peak of {chosen['vpk_v']:.2f} V.",
    ]
    if board:
        lines += [
            f"The network of tb/board.sp (R = {board['r_ohm']:g} ohm, X/R = {board['x_over_r']:g}), at the duty "
            f"nearest the best point's, gives Pout {board['pout_dbm']:.2f} dBm, PAE {board['pae_pct']:.1f}% and H2 "
            f"{board['h2_dbc']:.1f} dBc on the drawn core.",
        ]
    lines += ["", "Every point of the sweep is in build/loadpull_drawn/results.csv after the run.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def drawn():
    if not os.path.exists(DRAWN):
        raise SystemExit(f"{DRAWN} is missing; run make first")
    os.makedirs(DRAWN_OUT, exist_ok=True)

    # a grid around the board's own point
    grid = list(itertools.product([10, 12, 14, 16, 18, 20, 22], [-0.45, -0.3, -0.15, 0.0, 0.15], [0], [0.44, 0.48, 0.52, 0.56]))
    rows = sweep(grid, "drawn core")
    if not rows:
        raise SystemExit("no point of the drawn core's sweep ran")
    write_csv(os.path.join(DRAWN_OUT, "results.csv"), rows)
    chosen = best(rows)
    same = [row for row in rows if (row["r_ohm"], row["x_over_r"]) == BOARD_POINT]
    board = min(same, key=lambda row: abs(row["duty"] - chosen["duty"])) if same else None
    drawn_report(rows, chosen, board, os.path.join(DOC, "loadpull_drawn.rst"))
    print(f"drawn core: best R {chosen['r_ohm']:g} ohm, X/R {chosen['x_over_r']:g}, duty {chosen['duty']:.3f}, "
          f"Pout {chosen['pout_dbm']:.2f} dBm, PAE {chosen['pae_pct']:.1f}%")
    print("written doc/loadpull_drawn.rst")


def main():
    if "--drawn" in sys.argv[1:]:
        drawn()
        return
    os.makedirs(OUT, exist_ok=True)
    os.makedirs(DOC, exist_ok=True)
    start = start_point()
    print("start point from the design equations:")
    for key, value in start.items():
        print(f"  {key} = {value:.4g}")

    # rewrite the record from the last sweep's points when asked
    if "--report" in sys.argv[1:]:
        rows = read_csv(os.path.join(OUT, "results.csv"))
        chosen = best(rows)
        lmims = sorted({row["lmim_um"] for row in rows if row["r_ohm"] == chosen["r_ohm"]})
        caps = capacitance_table(lmims)
        report(start, rows, chosen, caps, os.path.join(DOC, "loadpull.rst"))
        plot(rows, chosen, caps, os.path.join(DOC, "loadpull.png"))
        print("rewritten doc/loadpull.rst and doc/loadpull.png from build/loadpull/results.csv")
        return

    # coarse sweep around the 42% solution
    rows = sweep(list(itertools.product([18, 22, 26, 30], [0.0, 0.25, 0.5, 0.75],
                                        [8, 16, 24, 32], [0.38, 0.42, 0.46, 0.50])), "coarse")
    first = best(rows)
    print(f"coarse best: R {first['r_ohm']:g}, X/R {first['x_over_r']:g}, lmim {first['lmim_um']:g}, "
          f"duty {first['duty_set']:g}, PAE {first['pae_pct']:.1f}%")

    # finer sweep around the coarse best
    fine = list(itertools.product(around(first["r_ohm"], 2, 2, 10), around(first["x_over_r"], 0.15, 1, -0.3),
                                  around(first["lmim_um"], 4, 2, 4), around(first["duty_set"], 0.03, 1, 0.3)))
    done = {(row["r_ohm"], row["x_over_r"], row["lmim_um"], row["duty_set"]) for row in rows}
    rows += sweep([point for point in fine if point not in done], "fine")
    chosen = best(rows)
    write_csv(os.path.join(OUT, "results.csv"), rows)

    # drain capacitance at the swept MIM lengths
    lmims = sorted({row["lmim_um"] for row in rows if row["r_ohm"] == chosen["r_ohm"]})
    caps = capacitance_table(lmims)
    report(start, rows, chosen, caps, os.path.join(DOC, "loadpull.rst"))
    plot(rows, chosen, caps, os.path.join(DOC, "loadpull.png"))
    print(f"chosen: R {chosen['r_ohm']:g} ohm, X/R {chosen['x_over_r']:g}, lmim {chosen['lmim_um']:g} um, "
          f"duty {chosen['duty']:.3f}, Pout {chosen['pout_dbm']:.2f} dBm, PAE {chosen['pae_pct']:.1f}%")
    print("written doc/loadpull.rst and doc/loadpull.png")


if __name__ == "__main__":
    main()
