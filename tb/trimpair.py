#!/usr/bin/env python3
# Duty trim pair offset over mismatch, as a shift of the duty at M1's gate

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.circuit import RunError, run_ngspice  # noqa: E402

# Devices that set the trim loop's balance: the bias, the tail, the pair, its loads, the 9/16 reference and
# the sense path from the replica's output g1r to the pair (the filter, the mix with VDRVI and the pass
# gate). The loop integrates every other offset away. Nothing of the circuit is typed in here: the
# devices, their sizes and the driver's parameters come from $SIGNOFF_NETLIST.
DEVICES = ["XPRB", "XRRB", "XNRB", "XNAT", "XNAE", "XNAR", "XNAV", "XPAM", "XPAO", "XNRF",
           "XTFN", "XTFP", "XRF1", "XRMX", "XPMX", "XNAP"] + [f"XRR{k}" for k in range(1, 17)]
PORTS = ["sense", "vtrim", "VDRVI", "VSS", "ENI", "ENB", "DRV_OK", "okb"]
STEP = 5e-4
# the driver's mean load on VDRVI at 1.8 V, as tb/rail.sp draws it: 3 mA while enabled and a pulse of
# 66.7 mA for 150 of every 512.82 ps (its 100 ps top and half of each 50 ps edge), and the board's DC
# resistance from the VDRV source to the pin (tb/board.sp: 0.05 and 0.1 ohm)
LOAD_AMPERE = 3e-3 + 66.7e-3 * 150 / 512.82
SUPPLY_OHM = 0.15


class TrimPairError(Exception):
    pass


def driver_text(netlist):
    """navec_driver as one logical line per element, with its .subckt line first and .ends last."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "navec_driver":
            inside = True
        if inside:
            lines.append(" ".join(line.split()))
        if inside and words[0] == ".ends":
            break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise TrimPairError("$SIGNOFF_NETLIST holds no whole subcircuit navec_driver")
    return lines


def pair_cell(lines):
    """The trim pair and its sense path from navec_driver, as a subcircuit of their own, and the sense node."""
    found = {}
    for line in lines[1:-1]:
        name = line.split()[0].upper()
        if name in DEVICES:
            found[name] = line
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise TrimPairError(f"navec_driver lacks {', '.join(missing)}")

    # the loop's balance is avg against ref at the pair, with vtrim at the drain of XNAV, whose gate is ref;
    # avg is reached from the sense node through the filter resistor XRF1, the mix node and the pass gate
    nodes = {name: found[name].split()[1:4] for name in DEVICES}
    if nodes["XNAV"][:2] != ["vtrim", "ref"] or nodes["XNAR"][1] != "avg":
        raise TrimPairError(f"the pair is not wired as expected: XNAR {nodes['XNAR']}, XNAV {nodes['XNAV']}")
    if nodes["XNAP"][:3] != ["avg", "okb", "ref"]:
        raise TrimPairError(f"the park switch XNAP is not wired as expected: {nodes['XNAP']}")
    sense, mix = nodes["XRF1"][:2]
    if mix not in nodes["XRMX"][:2] or sorted([nodes["XTFN"][0], nodes["XTFN"][2]]) != sorted([mix, "avg"]) \
            or sorted([nodes["XTFP"][0], nodes["XTFP"][2]]) != sorted([mix, "avg"]):
        raise TrimPairError(f"the sense path is not wired as expected: XRF1 {nodes['XRF1']}, XRMX {nodes['XRMX']}, "
                            f"XTFN {nodes['XTFN']}, XTFP {nodes['XTFP']}")

    # the driver's own parameters (trim and mix sizes), so that every size is the simulated one
    params = [word for word in lines[0].split()[2:] if "=" in word]
    body = [re.sub(rf"(?<=\s){re.escape(sense)}(?=\s)", "sense", f" {found[name]} ").strip() for name in DEVICES]
    header = " ".join([".subckt trimpair"] + PORTS + params)
    return "\n".join([header] + body + [".ends trimpair", ""]), sense


def deck(header, cell, netlist):
    return "\n".join([
        "navec duty trim pair",
        f".include {header}",
        "* the cells, for navec_rail",
        f".include {netlist}",
        f".include {cell}",
        "",
        "* VDRVI from navec_rail at DC under the driver's mean load of tb/rail.sp (3 mA while enabled and",
        "* 10 pC a cycle at 1.95 GHz, scaled with VDRVI as a CMOS load is), fed from VDRV through the",
        "* board's 0.15 ohm; at ss the rail is in dropout and VDRVI sits some 35 mV below VDRV",
        "Vdrv vdrvsrc 0 {vdd}",
        f"Rdrv vdrvsrc VDRV {SUPPLY_OHM:g}",
        "Xrail VDRV VDRVI 0 navec_rail",
        f"Bload VDRVI 0 i = {LOAD_AMPERE:.6g} * max(v(VDRVI), 0) / 1.8",
        "* DRV_OK high, okb low",
        "Veni ENI 0 {vdd}",
        "Venb ENB 0 0",
        "Vok DRV_OK 0 {vdd}",
        "Vokb okb 0 0",
        "Vtrim vtrim 0 0",
        "Vsense sense 0 0",
        "Xpair sense vtrim VDRVI 0 ENI ENB DRV_OK okb trimpair",
        "",
        ".control",
        "set num_threads=1",
        "* hold vtrim at the bias gate nb, the level that the driver presets it to at each start",
        "op",
        "let vnb = v(xpair.nb)",
        "echo \"@nb $&vnb\"",
        "alter Vtrim dc = $&vnb",
        "let low = 0.2 * v(VDRVI)",
        "let high = 0.7 * v(VDRVI)",
        f"dc Vsense $&low $&high {STEP}",
        "let itrim = i(Vtrim)",
        "meas dc balance when itrim=0 cross=1",
        "echo \"@balance $&balance\"",
        "let vrail = v(VDRVI)[0]",
        "echo \"@vdrvi $&vrail\"",
        "echo \"@end 1\"",
        ".endc",
        ".end",
        "",
    ])


def balance(folder, header, cell, netlist, label):
    """The sense node's DC level at which the pair's output current is zero, nb and VDRVI, in volts."""
    path = folder / f"trimpair_{label}.sp"
    path.write_text(deck(header, cell, netlist))
    log, cpu = run_ngspice(path, folder, 1, label)
    values = {}
    for name in ("nb", "balance", "vdrvi"):
        found = re.findall(rf"^@{name} (\S+)", log, re.M)
        if len(found) != 1:
            raise TrimPairError(f"run {label} printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values["balance"], values["nb"], values["vdrvi"], cpu


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise TrimPairError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"# trim pair at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    # take the pair and its sense path from the driver that the rows simulate
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = driver_text(netlist.read_text())
    text, sense = pair_cell(lines)
    print(f"# sense node {sense}", flush=True)
    cell = folder / "trimpair_cell.spice"
    cell.write_text(text)

    # the same pair with and without its mismatch draw
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", re.I | re.M)
    if len(switch.findall(header)) != 1:
        raise TrimPairError("$SIGNOFF_HEADER does not set MC_MM_SWITCH exactly once")
    nominal = folder / "trimpair_nominal_header.spice"
    nominal.write_text(switch.sub(r"\g<1>0", header))

    drawn, nb, vdrvi, cpu_drawn = balance(folder, os.environ["SIGNOFF_HEADER"], cell, netlist, "sample")
    centre, nb_nominal, vdrvi_nominal, cpu_nominal = balance(folder, nominal, cell, netlist, "nominal")
    offset = drawn - centre

    # The loop holds the sense node's average at the balance point, and the sense node is a copy of M1's
    # gate swinging from VSS to VDRVI, so the duty is the balance over VDRVI to first order (less where the
    # loop has less authority over the pulse). The rail's own draw moves VDRVI by sample, and with it the
    # balance in volts but not as a fraction, so the shift is taken between the two fractions.
    shift = duty_shift(drawn, vdrvi, centre, vdrvi_nominal)
    print(f"# vtrim held at nb {nb:.5f} V (nominal {nb_nominal:.5f} V)")
    print(f"# balance {drawn:.5f} V at VDRVI {vdrvi:.5f} V (nominal {centre:.5f} V at {vdrvi_nominal:.5f} V), "
          f"VDRV {vdd:.4f} V")
    print(f"# CPU time {cpu_drawn + cpu_nominal:.1f} s")
    print(f"vdrvi_v = {vdrvi_nominal:.5f}")
    print(f"balance_frac = {centre / vdrvi_nominal:.5f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"duty_shift = {shift:.5f}")


def duty_shift(drawn, vdrvi, centre, vdrvi_nominal):
    """Shift of the duty: the sample's balance over its VDRVI, less the nominal balance over its VDRVI."""
    if min(vdrvi, vdrvi_nominal) < 0.5:
        raise TrimPairError(f"VDRVI is {vdrvi:.4f} V with the sample and {vdrvi_nominal:.4f} V without; the rail "
                            f"did not come up")
    return drawn / vdrvi - centre / vdrvi_nominal


if __name__ == "__main__":
    try:
        main()
    except (TrimPairError, RunError, ValueError) as error:
        print(f"trimpair: {error}", file=sys.stderr)
        sys.exit(1)
