# Whole-circuit runs for command benches

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RF_PEAK = 1.589
# 8 dBm available at the input, counted against PAE
PIN_W = 10 ** (8 / 10) / 1000
FAILURE = re.compile(r"\berror\b|fatal|aborted|interrupted|timestep too small|singular|not available|no such|"
                     r"not a valid|undefined parameter|unable to open|cannot open|too (few|many) parameters", re.I)


class RunError(Exception):
    pass


def circuit_lines(title, header, netlist, vddpa="{vddpa}", vdrv="{vdd}"):
    """Title, includes and the whole circuit on its board, with both supplies (each as given)."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/ip/navec.sp",
        f".include {ROOT}/tb/board.sp",
        "",
        "Xpa RFIN RFOUT EN VDRV VSS navec",
        "Xboard RFIN RFOUT EN VDRV VSS RFSRC ENSRC VDRVSRC VDDPA OUT board",
        f"VDRV VDRVSRC 0 {vdrv}",
        f"VPA VDDPA 0 {vddpa}",
    ]


def run_ngspice(path, folder, stop, label):
    """Run a deck in batch mode, refuse any error or early end, and give its log text and CPU time.

    The deck must echo "@end" with its last time point."""
    log = Path(path).with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# run {label}: finished with code {code} in {cpu:.0f} s of CPU", flush=True)

    text = log.read_text(errors="replace")
    if code != 0:
        raise RunError(f"ngspice stopped with code {code} in run {label}; see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RunError(f"run {label}: {line.strip()}; see {log}")

    # ngspice prints the end time to five digits, so allow 0.1 ns
    ended = re.findall(r"^@end (\S+)", text, re.M)
    if not ended or float(ended[0]) < stop - 1e-10:
        raise RunError(f"run {label} stopped before {stop * 1e9:.0f} ns; see {log}")
    return text, cpu
