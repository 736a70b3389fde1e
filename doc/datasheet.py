# navec datasheet generator

import argparse
import concurrent.futures
import csv
import fcntl
import os
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


def run_folder(bench, corner):
    return os.path.join(RECORD, f"{bench}_{corner}")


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


def record_all(jobs, skip):
    """Every run of the plan, a few at once, each in its own process so that its CPU time is its own."""
    # Start the runs with mismatch samples first, since they are the longest.
    runs = sorted(plan(CONFIGS, skip), key=lambda run: -bench_samples(load_config(run[0]), run[1], run[2]) if run[2] != NO_CORNER else 0)
    print(f"{len(runs)} runs, {jobs} at once", flush=True)

    def one(run):
        path, bench, corner = run
        return subprocess.run([sys.executable, os.path.abspath(__file__), "record", bench, corner, "--config", path],
                              cwd=ROOT).returncode == 0

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    return all(results)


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
    listing = commands.add_parser("plan", help="list the runs of the record")
    listing.add_argument("--skip", default="")
    args = parser.parse_args(argv)
    skip = [name for name in getattr(args, "skip", "").split(",") if name]
    if args.command == "record":
        return 0 if record(args.config, args.bench, args.corner) else 1
    if args.command == "record-all":
        return 0 if record_all(args.jobs, skip) else 1
    if args.command == "plan":
        for path, bench, corner in plan(CONFIGS, skip):
            print(config_label(path), bench, corner, bench_samples(load_config(path), bench, corner) if corner != NO_CORNER else 0)
        return 0


if __name__ == "__main__":
    sys.exit(main())
