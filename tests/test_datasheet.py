# Datasheet writer tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import datasheet  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[bench]]
name = "pa"
deck = "tb/pa.sp"

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 15
unit = "dBm"

[[spec]]
name = "pout_mismatch"
figure = "pa.pout_dbm"
min = 15
unit = "dBm"
samples = 3
"""

RUNS = """config,bench,corner,samples,cpu_s,wall_s,commit,status
small,pa,tt,3,400.5,410.2,abc1234,exit 0
small,pa,ss_cold,0,120.0,125.0,abc1234,failed
"""

VALUES = """row,where,value,unit,netlist
pout,tt,17.48,dBm,schematic
pout_mismatch,tt sample 1,17.5,dBm,schematic
pout_mismatch,tt sample 2,17.45,dBm,schematic
pout_mismatch,tt sample 3,17.52,dBm,schematic
"""

PRINTOUT = """row pout, met on the schematic: 17.48 dBm (at least 15) at tt
row pout_mismatch, met on the schematic: 17.45 dBm (at least 15) at tt sample 2; 3 values from 17.45 to 17.52
"""

DECK = """* pa
.param f0 = 1.95e9
.param tstop = {1092/f0}
.control
tran 2p $&tstop 520n 2p
.endc
.end
"""


def make_record(folder, runs=RUNS, values=VALUES):
    """A record of one finished run at tt and one failed run at ss_cold."""
    config = folder / "small.toml"
    config.write_text(CONFIG)
    record = folder / "record"
    for point in ("tt", "tt_sample_1", "tt_sample_2", "tt_sample_3"):
        (record / "pa_tt" / "spec" / "pa" / point).mkdir(parents=True)
        (record / "pa_tt" / "spec" / "pa" / point / "run.sp").write_text(DECK)
    (record / "runs.csv").write_text(runs)
    if values is not None:
        (record / "pa_tt" / "spec" / "values.csv").write_text(values)
    (record / "pa_tt" / "sim.log").write_text(PRINTOUT)
    out = folder / "out"
    out.mkdir()
    return ["write", "--record", str(record), "--out", str(out), "--config", str(config), "--no-plots"], out


def table_lines(path):
    return [line.strip() for line in path.read_text().splitlines() if line.startswith("   \"")]


def test_known_record(tmp_path):
    args, out = make_record(tmp_path)
    assert datasheet.main(args) == 0
    assert table_lines(out / "datasheet_rows.rst") == [
        '"pout", "tt", "at least 15 dBm", "17.48 dBm", "met", "schematic blocks", "pa at tt, abc1234"',
        '"pout", "ss_cold", "at least 15 dBm", "run failed", "not measured", "", "pa at ss_cold, abc1234"',
        '"pout_mismatch", "tt", "at least 15 dBm", "17.45 dBm, worst of 3 samples", "met", "schematic blocks", '
        '"pa at tt, abc1234"',
    ]
    assert table_lines(out / "datasheet_runs.rst") == [
        '"pa", "tt", "3", "4", "560 ns", "400", "410", "finished", "0", "abc1234"',
        '"pa", "ss_cold", "0", "0", "not run", "120", "125", "failed", "0", "abc1234"',
        '"all runs", "", "", "4", "", "520", "535", "", "0", ""',
    ]
    assert "abc1234" in (out / "datasheet_rows.rst").read_text().splitlines()[0]


def test_row_not_in_record(tmp_path):
    args, out = make_record(tmp_path, runs=RUNS.splitlines()[0] + "\n")
    assert datasheet.main(args) == 0
    assert table_lines(out / "datasheet_rows.rst")[0] == '"pout", "tt", "at least 15 dBm", "not run", "not run", "", "not run"'


@pytest.mark.parametrize("runs", [
    None,
    "bench,corner,cpu_s\npa,tt,400\n",
    RUNS.replace("400.5", "four hundred"),
    RUNS.replace(",exit 0", ""),
    RUNS + "small,pa,tt,0,12.0\n",
])
def test_refuses_bad_runs(tmp_path, capsys, runs):
    args, _ = make_record(tmp_path, runs=runs or "")
    if runs is None:
        os.remove(tmp_path / "record" / "runs.csv")
    assert datasheet.main(args) != 0
    assert "runs.csv" in capsys.readouterr().err


@pytest.mark.parametrize("values", [
    None,
    "",
    VALUES.replace("17.48", "nan"),
    VALUES.replace("17.48", "seventeen"),
    VALUES.replace("pout,tt,17.48,dBm,schematic", "pout,tt,17.48"),
])
def test_refuses_bad_values(tmp_path, capsys, values):
    args, _ = make_record(tmp_path, values=values)
    assert datasheet.main(args) != 0
    assert "values.csv" in capsys.readouterr().err


def test_refuses_worst_not_in_values(tmp_path, capsys):
    args, _ = make_record(tmp_path, values=VALUES.replace("17.45", "17.40"))
    assert datasheet.main(args) != 0
    assert "17.45" in capsys.readouterr().err


def test_model_sweeps_in_corner_order(tmp_path):
    for corner, offset in (("ss_cold", -1.0), ("tt", 0.0)):
        folder = tmp_path / f"model_{corner}" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_sweep.csv").write_text("vddpa_v,pout_dbm,drain_efficiency_pct,h2_dbc,phase_deg,peak_v\n"
                                                f"0.600,{7.3 + offset},50,-40,0,1.4\n1.200,{14.0 + offset},55,-39,0,2.8\n"
                                                f"1.800,{17.5 + offset},60,-38,0,4.1\n")
    sweeps = datasheet.model_sweeps(str(tmp_path))
    assert list(sweeps) == ["tt", "ss_cold"]
    assert sweeps["ss_cold"] == ([0.6, 1.2, 1.8], [6.3, 13.0, 16.5])


@pytest.mark.parametrize("text", ["", "vddpa_v,pout_dbm\n0.6,seven\n", "vddpa,pout\n0.6,7.3\n"])
def test_refuses_bad_model_sweep(tmp_path, text):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_sweep.csv").write_text(text)
    with pytest.raises(datasheet.RecordError, match="model_sweep.csv"):
        datasheet.model_sweeps(str(tmp_path))


def test_printed_lengths_of_parallel_runs(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# run drive: 1033 ns, 5 sequences, started# run enable: 1086 ns, 11 sequences, started\n"
                   "# run drive: finished with code 0 in 381 s of CPU\n# run trim: 880 ns of the whole circuit, started\n")
    assert datasheet.printed_lengths(str(log)) == pytest.approx([1033e-9, 1086e-9, 880e-9])
