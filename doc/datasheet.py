# navec datasheet generator

import argparse
import ast
import concurrent.futures
import csv
import fcntl
import glob
import math
import operator
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.gmsk import SweepError, read_sweep  # noqa: E402
RECORD = os.path.join("build", "record")
RUNS = os.path.join(RECORD, "runs.csv")
RUN_COLUMNS = ["config", "bench", "corner", "samples", "cpu_s", "wall_s", "commit", "status"]
CONFIGS = ["signoff/navec.toml", "signoff/navec_core.toml"]
# a bench with no_corners runs once, under this corner name
NO_CORNER = "any"


class RecordError(Exception):
    """A record that the writer cannot read."""


# configuration

def load_config(path):
    """The configuration with its included files, their lists joined."""
    with open(os.path.join(ROOT, path), "rb") as stream:
        config = tomllib.load(stream)
    include = config.pop("include", None)
    for name in [include] if isinstance(include, str) else include or []:
        for key, value in load_config(name).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def row_corners(config, row):
    """The corners that signoff judges a row at: its own, or the typical one for samples."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [next((c["name"] for c in config["corner"] if c["process"] == "tt"), config["corner"][0]["name"])]
    return corner_names(config)


def bench_rows(config, bench):
    return [row for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


def bench_corners(config, bench):
    """Every corner that one of the bench's rows is judged at, in the configuration's order."""
    entry = next(entry for entry in config["bench"] if entry["name"] == bench)
    if "no_corners" in entry:
        return [NO_CORNER]
    wanted = {corner for row in bench_rows(config, bench) for corner in row_corners(config, row)}
    return [name for name in corner_names(config) if name in wanted or not wanted]


def bench_samples(config, bench, corner):
    """Samples of the bench's mismatch rows judged at this corner, 0 where none is."""
    return max([row["samples"] for row in bench_rows(config, bench)
                if row.get("samples") and corner in row_corners(config, row)], default=0)


def plan(configs, skip=()):
    """(config, bench, corner) of every run of the record."""
    runs = []
    for path in configs:
        config = load_config(path)
        for entry in config["bench"]:
            if entry["name"] not in skip:
                runs += [(path, entry["name"], corner) for corner in bench_corners(config, entry["name"])]
    return runs


def config_label(path):
    return os.path.splitext(os.path.basename(path))[0]


def run_name(bench, corner):
    return f"{bench}_{corner}"


def run_folder(bench, corner):
    return os.path.join(RECORD, run_name(bench, corner))


# record

def commit_of():
    """HEAD, marked when the circuit, benches or configuration differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "ip", "tb", "signoff", "layout", "model"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + "+modified" * bool(changed)


def append_run(line):
    """Append one line to runs.csv, locked against the other runs of the pool."""
    os.makedirs(os.path.join(ROOT, RECORD), exist_ok=True)
    with open(os.path.join(ROOT, RUNS), "a", newline="") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX)
        if stream.tell() == 0:
            csv.writer(stream).writerow(RUN_COLUMNS)
        csv.writer(stream).writerow([line[column] for column in RUN_COLUMNS])
        fcntl.flock(stream, fcntl.LOCK_UN)


def record(config_path, bench, corner):
    """Run one bench at one corner and append its CPU time; the figures stay in its folder."""
    config = load_config(config_path)
    folder = run_folder(bench, corner)
    samples = bench_samples(config, bench, corner) if corner != NO_CORNER else 0
    command = ["signoff", "sim", config_path, bench, "-j", "1", "--out", folder]
    if corner != NO_CORNER:
        command += ["--corner", corner]
    # Leave out the mismatch rows where none of them is judged, since --corner moves them there too.
    if not samples:
        command += ["--samples", "0"]
    commit = commit_of()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # Keep the printout beside the run, since signoff empties the folder first.
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    with open(os.path.join(ROOT, folder, "sim.log"), "w") as stream:
        stream.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    tables = os.path.isfile(os.path.join(ROOT, folder, "spec", "values.csv"))
    status = f"exit {done.returncode}" if tables and done.returncode in (0, 1) else "failed"
    append_run({"config": config_label(config_path), "bench": bench, "corner": corner, "samples": samples,
                "cpu_s": f"{cpu:.1f}", "wall_s": f"{wall:.1f}", "commit": commit, "status": status})
    print(f"{bench} at {corner}: {status}, {cpu:.0f} s CPU, {wall:.0f} s wall", flush=True)
    return status != "failed"


def record_all(jobs, skip, only=()):
    """Every run of the plan, a few at once, each in its own process so that its CPU time is its own."""
    runs = plan(CONFIGS, skip)
    if only:
        # Run the chosen runs in the order given, to share the record between pools.
        named = {run_name(bench, corner): (path, bench, corner) for path, bench, corner in runs}
        if unknown := [name for name in only if name not in named]:
            raise SystemExit(f"datasheet: no run {', '.join(unknown)} in the plan")
        runs = [named[name] for name in only]
    else:
        # Start the runs with mismatch samples first, since they are the longest.
        runs = sorted(runs, key=lambda run: -bench_samples(load_config(run[0]), run[1], run[2]) if run[2] != NO_CORNER else 0)
    print(f"{len(runs)} runs, {jobs} at once", flush=True)

    def one(run):
        path, bench, corner = run
        return subprocess.run([sys.executable, os.path.abspath(__file__), "record", bench, corner, "--config", path],
                              cwd=ROOT).returncode == 0

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    return all(results)


# record reading

def read_runs(record):
    """The last line of runs.csv for each run, refusing a garbled line."""
    path = os.path.join(record, "runs.csv")
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing; run make record first")
    runs = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != RUN_COLUMNS:
        raise RecordError(f"{path} does not begin with the header {','.join(RUN_COLUMNS)}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(RUN_COLUMNS):
            raise RecordError(f"{path} line {number} has {len(words)} fields, not {len(RUN_COLUMNS)}")
        line = dict(zip(RUN_COLUMNS, words))
        try:
            line["samples"] = int(line["samples"])
            line["cpu_s"], line["wall_s"] = float(line["cpu_s"]), float(line["wall_s"])
        except ValueError:
            raise RecordError(f"{path} line {number} has an unreadable number: {','.join(words)}") from None
        if not (line["bench"] and line["corner"] and line["commit"] and line["status"]) or line["cpu_s"] < 0:
            raise RecordError(f"{path} line {number} lacks a field: {','.join(words)}")
        runs[line["bench"], line["corner"]] = line
    return runs


def read_values(path):
    """{row: [(value, where, netlist)]} of a run's values.csv, refusing a garbled line."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing, though runs.csv records its run as finished")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path} does not begin with the header row,where,value,unit,netlist")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 5 or not words[0] or not words[1]:
            raise RecordError(f"{path} line {number} is garbled: {','.join(words)}")
        try:
            value = float(words[2])
        except ValueError:
            raise RecordError(f"{path} line {number} has an unreadable value: {','.join(words)}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number} has no finite value: {','.join(words)}")
        values.setdefault(words[0], []).append((value, words[1], words[4]))
    return values


def read_verdicts(path):
    """{row: (status, text)} from signoff's printout of the run."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing, though runs.csv records its run as finished")
    with open(path) as stream:
        return {name: (status, text) for name, status, text in re.findall(r"^row (\S+), ([^:]+): (.*)$", stream.read(), re.M)}


def extracted_core(folder):
    """Whether the run's netlists hold a layout's extraction."""
    for path in glob.glob(os.path.join(folder, "spec", "*", "*", "cells.spice")):
        with open(path) as stream:
            if "extracted by the project" in stream.read(4000):
                return True
    return False


# simulated length

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, names):
    """A number or a brace expression of a deck, with its suffixes and parameters."""
    text = text.strip().strip("{}'").strip()
    text = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)), text)

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(text)

    return evaluate(ast.parse(text.replace("^", "**"), mode="eval"))


def deck_lines(path, seen=None):
    """The deck's lines with its project includes in place, continuations joined."""
    seen = seen if seen is not None else set()
    if path in seen or not os.path.isfile(path):
        return []
    seen.add(path)
    lines = []
    with open(path) as stream:
        for line in stream:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if include and "$ROOT/" in include[1]:
                lines += deck_lines(os.path.join(ROOT, include[1].split("$ROOT/", 1)[1]), seen)
            else:
                lines.append(line)
    return lines


def transient_lengths(path):
    """Stop times of the deck's transients, in order, each repeated as its loops repeat it."""
    lines = deck_lines(path)
    names = {}
    for line in lines:
        for name, value in re.findall(r"^\s*\.c?s?param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", line, re.I):
            try:
                names[name.lower()] = spice_value(value, names)
            except (ValueError, SyntaxError, ZeroDivisionError):
                continue
    stops, loops = [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command in ("repeat", "foreach", "dowhile", "while", "if"):
            count = int(words[1]) if command == "repeat" else len(words) - 2 if command == "foreach" else None
            loops.append(count if command != "if" else 1)
        elif command == "end" and loops:
            loops.pop()
        elif command in ("tran", ".tran") and len(words) >= 3:
            if None in loops:
                raise RecordError(f"{path} runs a transient inside a loop of unknown length")
            stop = words[2]
            stop = names.get(stop[2:].lower()) if stop.startswith("$&") else spice_value(stop, names)
            if stop is None:
                raise RecordError(f"{path} has a transient whose stop time is not a parameter: {line.strip()}")
            stops += [stop] * math.prod(loops)
    return stops


def printed_lengths(path):
    """Stop times that a command bench prints for its own transients."""
    with open(path) as stream:
        # Match anywhere in a line, since a bench's parallel runs can print onto one line.
        return [float(ns) * 1e-9 for ns in re.findall(r"# run [^:#\n]+: ([\d.]+) ns", stream.read())]


def simulations(folder, bench):
    return sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "")))


def simulated(folder, bench):
    """(transients, seconds) of one simulation of the bench, from its first recorded point."""
    points = simulations(folder, bench)
    if not points:
        return None
    point = points[0]
    if os.path.isfile(os.path.join(point, "run.sp")):
        stops = transient_lengths(os.path.join(point, "run.sp"))
    else:
        logs = [path for path in sorted(glob.glob(os.path.join(point, "*.log"))) if printed_lengths(path)]
        if logs:
            stops = printed_lengths(logs[0])
        else:
            stops = [stop for deck in sorted(glob.glob(os.path.join(point, "*.sp"))) for stop in transient_lengths(deck)]
    return len(stops), sum(stops)


def length_text(length):
    if length is None:
        return "not run"
    count, seconds = length
    if not count:
        return "no transient"
    return engineering(seconds) if count == 1 else f"{engineering(seconds)} in {count} transients"


def engineering(seconds, unit="s"):
    for scale, prefix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if seconds >= scale:
            return f"{seconds / scale:.4g} {prefix}{unit}"
    return f"{seconds:.3g} {unit}"



# tables

def rst_table(header, rows, widths):
    """A csv-table, one line to a row."""
    def line(cells):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    return [".. csv-table::", "   :header: " + line(header), "   :widths: " + ", ".join(map(str, widths)), ""] + \
        ["   " + line(row) for row in rows] + [""]


def unit_text(row):
    return "" if not row.get("unit") else row["unit"] if row["unit"] == "%" else f" {row['unit']}"


def limit_text(row):
    unit = unit_text(row)
    words = [f"at least {row['min']:g}{unit}" if "min" in row else "", f"at most {row['max']:g}{unit}" if "max" in row else ""]
    return " and ".join(word for word in words if word) + " (stretch)" * bool(row.get("stretch"))


def source_of(config_label_name, entry, extracted):
    if entry["name"] == "model":
        return "model"
    if "no_corners" in entry:
        return "drawn core's geometry"
    if config_label_name == "navec_core":
        return "extracted core alone"
    return "schematic blocks with the extracted core" if extracted else "schematic blocks"


def row_lines(record, runs, configs):
    """One line for each row at each of its corners, and the commits that they come from."""
    lines, commits = [], set()
    for path in configs:
        config = load_config(path)
        benches = {entry["name"]: entry for entry in config["bench"]}
        label = config_label(path)
        for row in config.get("spec", []):
            bench = row["figure"].split(".")[0]
            corners = [NO_CORNER] if "no_corners" in benches.get(bench, {}) else row_corners(config, row)
            for corner in corners:
                line = {"row": row["name"], "corner": corner, "limit": limit_text(row), "figure": "not run",
                        "status": "not run", "source": "model" if bench == "model" else "", "run": ""}
                lines.append(line)
                run = runs.get((bench, corner))
                if bench not in benches or run is None or run["config"] != label:
                    continue
                folder = os.path.join(record, run_name(bench, corner))
                line["run"], line["key"] = f"{bench} at {corner}, {run['commit']}", (bench, corner)
                commits.add(run["commit"])
                if run["status"] == "failed":
                    line["figure"], line["status"] = "run failed", "not measured"
                    continue
                values = read_values(os.path.join(folder, "spec", "values.csv")).get(row["name"], [])
                verdict = read_verdicts(os.path.join(folder, "sim.log")).get(row["name"])
                if verdict is None:
                    raise RecordError(f"{folder}/sim.log prints no verdict for row {row['name']}")
                status, text = verdict
                line["status"] = status.replace(" on the schematic", "")
                line["source"] = source_of(label, benches[bench], extracted_core(folder))
                if not values:
                    line["figure"] = "no value"
                    continue
                worst = re.match(r"(\S+)", text)[1]
                if not any(math.isclose(float(worst), value, rel_tol=1e-6) for value, _, _ in values):
                    raise RecordError(f"{folder}: the worst figure {worst} of row {row['name']} is not in values.csv")
                line["figure"] = f"{float(worst):.4g}{unit_text(row)}" + (f", worst of {len(values)} samples" if row.get("samples") else "")
    return lines, commits


def write_rows(record, runs, configs, out):
    lines, commits = row_lines(record, runs, configs)
    table = rst_table(["Row", "Corner", "Limit", "Figure", "Status", "Source", "Run"],
                      [[line["row"], line["corner"], line["limit"], line["figure"], line["status"], line["source"] or "",
                        line["run"] or "not run"] for line in lines], [14, 8, 16, 18, 9, 18, 17])
    text = [f".. Generated by doc/datasheet.py write from the record {os.path.relpath(record, ROOT)} "
            f"(commits {', '.join(sorted(commits)) or 'none'}); edit the script, not this file.", ""] + table
    with open(os.path.join(out, "datasheet_rows.rst"), "w") as stream:
        stream.write("\n".join(text))
    return lines, commits


def write_runs(record, runs, configs, out, missed):
    order = {(bench, corner): number for number, (_, bench, corner) in enumerate(plan(configs))}
    rows, cpu, wall, count = [], 0.0, 0.0, 0
    for (bench, corner), run in sorted(runs.items(), key=lambda item: order.get(item[0], len(order))):
        folder = os.path.join(record, run_name(bench, corner))
        points = len(simulations(folder, bench))
        status = "failed" if run["status"] == "failed" else "finished"
        rows.append([bench, corner, str(run["samples"]), str(points), length_text(simulated(folder, bench)),
                     f"{run['cpu_s']:.0f}", f"{run['wall_s']:.0f}", status, str(missed.get((bench, corner), 0)), run["commit"]])
        cpu, wall, count = cpu + run["cpu_s"], wall + run["wall_s"], count + points
    rows.append(["all runs", "", "", str(count), "", f"{cpu:.0f}", f"{wall:.0f}", "", str(sum(missed.values())), ""])
    commits = sorted({run["commit"] for run in runs.values()})
    text = [f".. Generated by doc/datasheet.py write from the record {os.path.relpath(record, ROOT)} "
            f"(commits {', '.join(commits) or 'none'}); edit the script, not this file.", ""]
    text += rst_table(["Bench", "Corner", "Samples", "Simulations", "Simulated, each", "CPU s", "Wall s", "Status",
                       "Rows missed", "Commit"], rows, [11, 8, 8, 10, 20, 7, 7, 8, 7, 10])
    with open(os.path.join(out, "datasheet_runs.rst"), "w") as stream:
        stream.write("\n".join(text))
    return cpu


# plots

def ctrl_steps(folder):
    """(VDDPA, Pout, PAE) of each supply step that the ctrl bench printed."""
    pattern = re.compile(r"^# vddpa ([\d.]+) V: pout ([-\d.]+) dBm, pae ([-\d.]+) %", re.M)
    for path in sorted(glob.glob(os.path.join(folder, "spec", "ctrl", "*", "*.log"))):
        with open(path) as stream:
            steps = [tuple(map(float, step)) for step in pattern.findall(stream.read())]
        if steps:
            return steps
    raise RecordError(f"the ctrl run in {folder} printed no supply steps")


def model_sweeps(record):
    """{corner: (VDDPA, Pout)} of the model's sweeps in the record."""
    sweeps = {}
    for path in sorted(glob.glob(os.path.join(record, "model_*", "spec", "model", "*", "model_sweep.csv"))):
        corner = os.path.basename(os.path.dirname(path))
        try:
            vddpa, pout, _ = read_sweep(path)
        except SweepError as error:
            raise RecordError(str(error)) from None
        sweeps[corner] = (vddpa.tolist(), pout.tolist())
    order = corner_names(load_config(CONFIGS[0]))
    return dict(sorted(sweeps.items(), key=lambda item: order.index(item[0]) if item[0] in order else len(order)))


def write_supply(record, runs, out):
    steps = ctrl_steps(os.path.join(record, run_name("ctrl", "tt")))
    text = [f".. Generated by doc/datasheet.py write from the ctrl run at tt of the record {os.path.relpath(record, ROOT)} "
            f"(commit {runs['ctrl', 'tt']['commit']}); edit the script, not this file.", ""]
    text += rst_table(["VDDPA (V)", "Pout (dBm)", "PAE (%)"],
                      [[f"{supply:.2f}", f"{power:.2f}", f"{efficiency:.1f}"] for supply, power, efficiency in steps], [10, 10, 10])
    with open(os.path.join(out, "datasheet_supply.rst"), "w") as stream:
        stream.write("\n".join(text))


def plot_pout_pae(record, runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = ctrl_steps(os.path.join(record, "ctrl_tt"))
    sweeps = model_sweeps(record)
    figure, power = plt.subplots(figsize=(6, 3.6), dpi=100)
    supplies = [step[0] for step in steps]
    power.plot(supplies, [step[1] for step in steps], "o-", color="tab:blue", label="Pout, transistors at tt")
    colours = ["tab:green", "tab:purple", "tab:brown", "tab:olive", "tab:cyan", "tab:gray"]
    for colour, (corner, (model_supplies, model_powers)) in zip(colours, sweeps.items()):
        power.plot(model_supplies, model_powers, "--", color=colour, linewidth=1, label=f"Pout, model at {corner}")
    power.axhline(15, color="gray", linewidth=0.8, linestyle=":")
    power.set_xlabel("VDDPA (V)")
    power.set_ylabel("Pout (dBm)")
    efficiency = power.twinx()
    efficiency.plot(supplies, [step[2] for step in steps], "s-", color="tab:red", label="PAE, transistors at tt")
    efficiency.set_ylabel("PAE (%)")
    handles = power.get_legend_handles_labels()[0] + efficiency.get_legend_handles_labels()[0]
    power.legend(handles, [handle.get_label() for handle in handles], fontsize=7, loc="lower right")
    note = "model sweeps: " + (", ".join(sweeps) if sweeps else "none in the record")
    power.set_title(f"Transistors: schematic blocks with the extracted core; {note}", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"doc/datasheet.py from the record's ctrl run at tt, commit {runs['ctrl', 'tt']['commit']}",
                fontsize=6, color="gray")
    figure.savefig(os.path.join(out, "datasheet_pout_pae.png"), dpi=100)
    plt.close(figure)
    return list(sweeps)


def plot_waveforms(record, runs, out, periods=4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    path = os.path.join(record, "pa_tt", "spec", "pa", "tt", "pa.txt")
    try:
        wave = np.loadtxt(path)
    except (OSError, ValueError):
        raise RecordError(f"{path} is missing or garbled") from None
    if wave.ndim != 2 or wave.shape[1] != 18:
        raise RecordError(f"{path} has {wave.shape} values, not 18 columns of the pa deck")

    # take RFOUT and G1 against VSS over the last few periods
    time_s = wave[:, 0]
    window = time_s >= time_s[-1] - periods / 1.95e9
    drain = wave[window, 9] - wave[window, 11]
    gate = wave[window, 13]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(1e9 * time_s[window], drain, color="tab:blue", label="drain RFOUT")
    axes.plot(1e9 * time_s[window], gate, color="tab:orange", label="gate G1")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V against VSS")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Full power at tt, VDDPA 1.8 V: schematic blocks with the extracted core", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"doc/datasheet.py from the record's pa run at tt, commit {runs['pa', 'tt']['commit']}",
                fontsize=6, color="gray")
    figure.savefig(os.path.join(out, "datasheet_waveforms.png"), dpi=100)
    plt.close(figure)


def write(record, out, configs, plots=True):
    """Write the rows, the runs and the plots from the record alone."""
    runs = read_runs(record)
    print(f"datasheet: {len(runs)} runs in {record}", flush=True)
    lines, _ = write_rows(record, runs, configs, out)
    missed = {}
    for line in lines:
        if line["status"] == "missed":
            missed[line["key"]] = missed.get(line["key"], 0) + 1
    cpu = write_runs(record, runs, configs, out, missed)
    print(f"datasheet: rows and runs written, {cpu / 60:.0f} CPU minutes in the record", flush=True)

    # draw only from finished runs
    finished = {key for key, run in runs.items() if run["status"] != "failed"}
    if ("ctrl", "tt") in finished:
        write_supply(record, runs, out)
        print("datasheet: supply steps written", flush=True)
    if plots and ("ctrl", "tt") in finished:
        sweeps = plot_pout_pae(record, runs, out)
        print(f"datasheet: Pout and PAE plotted, model sweeps at {', '.join(sweeps) or 'no corner'}", flush=True)
    if plots and ("pa", "tt") in finished:
        plot_waveforms(record, runs, out)
        print("datasheet: waveforms plotted", flush=True)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="navec datasheet: its record of runs and its generated parts")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("record", help="run one bench at one corner and append its CPU time to runs.csv")
    one.add_argument("bench")
    one.add_argument("corner")
    one.add_argument("--config", default=CONFIGS[0])
    every = commands.add_parser("record-all", help="record every bench of both configurations at its corners")
    every.add_argument("-j", "--jobs", type=int, default=3)
    every.add_argument("--skip", default="", help="benches left out, with commas between them")
    every.add_argument("--only", default="", help="runs BENCH_CORNER to make, in this order, with commas between them")
    writing = commands.add_parser("write", help="write the datasheet's tables and plots from the record")
    writing.add_argument("--record", default=RECORD)
    writing.add_argument("--out", default="doc")
    writing.add_argument("--config", action="append", help="configurations of the rows, both of the project's unless given")
    writing.add_argument("--no-plots", action="store_true", help="write the tables alone")
    listing = commands.add_parser("plan", help="list the runs of the record")
    listing.add_argument("--skip", default="")
    args = parser.parse_args(argv)
    skip = [name for name in getattr(args, "skip", "").split(",") if name]
    if args.command == "record":
        return 0 if record(args.config, args.bench, args.corner) else 1
    if args.command == "record-all":
        return 0 if record_all(args.jobs, skip, [name for name in args.only.split(",") if name]) else 1
    if args.command == "write":
        try:
            write(os.path.join(ROOT, args.record), os.path.join(ROOT, args.out), args.config or CONFIGS, not args.no_plots)
        except RecordError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 2
        return 0
    if args.command == "plan":
        for path, bench, corner in plan(CONFIGS, skip):
            print(config_label(path), bench, corner, bench_samples(load_config(path), bench, corner) if corner != NO_CORNER else 0)
        return 0


if __name__ == "__main__":
    sys.exit(main())
