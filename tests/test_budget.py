import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import budget  # noqa: E402
from logedit import ngspice_log, write  # noqa: E402

CASES = ROOT / "tests/cases/budget"

CONFIG = """
[[bench]]
name = "alpha"
deck = "tb/alpha.sp"

[[bench]]
name = "beta"
command = "python3 tb/beta.py"
cell = "towl_bias"

[[fault]]
name = "short_alpha"
patch = "tests/faults/short_alpha.patch"
fails = "spec:alpha_row"

[[fault]]
name = "open_via"
patch = "tests/faults/open_via.patch"
fails = "lvs:towl_frontend"
"""


def tree(tmp_path, alpha=None, beta=None, faults=None, report=None):
    """A build folder and its configuration. Each bench maps a run folder to its logs, {file name: text}."""
    build = tmp_path / "build"
    build.mkdir(parents=True)
    alpha = {"tt": {"run.log": ngspice_log(10.0)}, "ss_hot": {"run.log": ngspice_log(30.0)}} if alpha is None else alpha
    beta = {"tt": {"command.log": "variance_pct = 3\n", "static.log": ngspice_log(1.0), "transient.log": ngspice_log(4.0)}} \
        if beta is None else beta
    faults = {"short_alpha/run/spec/alpha": {"tt": {"run.log": ngspice_log(12.0)}}, "open_via": {}} if faults is None else faults
    for folder, runs in [("spec/alpha", alpha), ("spec/beta", beta)] + [(f"faults/{name}", runs) for name, runs in faults.items()]:
        (build / folder).mkdir(parents=True, exist_ok=True)
        for run, logs in runs.items():
            (build / folder / run).mkdir(parents=True, exist_ok=True)
            for name, text in logs.items():
                write(build / folder / run / name, text)
    report = {"verdict": "OPEN", "checks": {"drc": {"status": "pass", "seconds": 7.0}, "spec": {"status": "open", "seconds": 900.0},
                                            "faults": {"status": "pass", "seconds": 300.0}}} if report is None else report
    write(build / "report.json", json.dumps(report))
    config = tmp_path / "signoff/towl.toml"
    write(config, CONFIG)
    return build, config


def rows_of(text):
    """{first cell: the other cells} of the budget table."""
    rows, current = {}, None
    for line in text.split("\n"):
        if line.startswith("   * - "):
            current = rows.setdefault(line[7:], [])
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
        elif not line.strip() and rows:
            current = None
    return rows


def run_budget(build, config, **options):
    return budget.budget(build, options.pop("run", "T1"), options.pop("commit", "abc1234"), config, **options)


def test_counts_every_run(tmp_path):
    text = run_budget(*tree(tmp_path))
    rows = rows_of(text)
    assert rows["alpha"] == ["2", "20.0", "30.0", "40.0"]
    assert rows["beta, command"] == ["1", "5.0", "5.0", "5.0"]
    assert rows["Benches in all"] == ["3", "", "30.0", "45.0"]
    assert rows["fault short_alpha: alpha"] == ["1", "12.0", "12.0", "12.0"]
    assert rows["fault open_via: no bench runs (lvs:towl_frontend)"] == ["0", "", "", ""]
    assert rows["Total"] == ["4", "", "30.0", "57.0"]
    assert rows["drc"] == ["pass", "7.0"]


def test_names_run_and_commit_and_says_it_is_generated(tmp_path):
    text = run_budget(*tree(tmp_path), run="R9 (test)", commit="1234567")
    first, _, sentence = text.split("\n")[:3]
    assert first.startswith(".. ") and "tb/budget.py" in first and "Do not edit" in first
    assert sentence.startswith("Run R9 (test) of commit 1234567 (SIGNOFF OPEN)")
    assert "'Total elapsed time'" in sentence


def test_real_log_tail_reads_elapsed_not_analysis(tmp_path):
    # the tail holds "Total analysis time (seconds) = 128.12" and "Total elapsed time (seconds) = 129.425 "
    log = tmp_path / "run.log"
    shutil.copy(CASES / "tuning_tt_run_log.txt", log)
    assert budget.Logs().seconds(log) == (129.425, None)


def test_real_control_section_log_fails(tmp_path):
    log = tmp_path / "switching.log"
    shutil.copy(CASES / "jitter_tt_switching_log.txt", log)
    with pytest.raises(budget.BudgetError, match="no 'Total elapsed time' line"):
        budget.Logs().seconds(log)


def test_largest_run_in_either_order(tmp_path):
    for big, small in (("a_first", "b_second"), ("b_second", "a_first")):
        folder = tmp_path / big
        alpha = {big: {"run.log": ngspice_log(50.0)}, small: {"run.log": ngspice_log(5.0)}}
        rows = rows_of(run_budget(*tree(folder, alpha=alpha)))
        assert rows["alpha"] == ["2", "27.5", "50.0", "55.0"]
        assert rows["Benches in all"][2] == "50.0"


def test_largest_of_benches_in_either_order(tmp_path):
    one = {"tt": {"command.log": "", "static.log": ngspice_log(80.0)}}
    rows = rows_of(run_budget(*tree(tmp_path / "beta_larger", beta=one)))
    assert rows["Benches in all"][2] == "80.0"
    alpha = {"tt": {"run.log": ngspice_log(90.0)}}
    rows = rows_of(run_budget(*tree(tmp_path / "alpha_larger", alpha=alpha)))
    assert rows["Benches in all"][2] == "90.0"


def test_command_bench_adds_every_ngspice_log(tmp_path):
    beta = {"tt": {"command.log": ngspice_log(1000.0), "devices.log": ngspice_log(2.0), "static.log": ngspice_log(3.0),
                   "transient.log": ngspice_log(40.0), "header.spice": "", "transient.sp": ""},
            "ss_hot": {"command.log": "", "static.log": ngspice_log(5.0)}}
    rows = rows_of(run_budget(*tree(tmp_path, beta=beta)))
    assert rows["beta, command"] == ["2", "25.0", "45.0", "50.0"]


def test_command_run_without_ngspice_is_shown(tmp_path):
    beta = {"tt": {"command.log": "", "static.log": ngspice_log(6.0)},
            "ss_hot": {"command.log": "noise: jitter runs at tt only, so ss_hot has no figure\n"}}
    rows = rows_of(run_budget(*tree(tmp_path, beta=beta)))
    assert rows["beta, command (1 runs started no ngspice)"] == ["1", "6.0", "6.0", "6.0"]


def test_command_run_without_command_log_fails(tmp_path):
    beta = {"tt": {"static.log": ngspice_log(6.0)}}
    with pytest.raises(budget.BudgetError, match="tt/command.log: no such log"):
        run_budget(*tree(tmp_path, beta=beta))


def test_time_out_counts_its_limit(tmp_path):
    beta = {"tt": {"command.log": "noise: transient: ngspice ran past 25 minutes\n", "static.log": ngspice_log(6.0),
                   "transient.log": "16384 1/f noise values in time domain created\n"}}
    text = run_budget(*tree(tmp_path, beta=beta))
    assert rows_of(text)["beta, command (time-out)"] == ["1", "1506.0", "1506.0", "1506.0"]
    assert "Rows marked (time-out)" in text


def test_time_out_of_a_log_that_is_not_there_fails(tmp_path):
    beta = {"tt": {"command.log": "noise: local: ngspice ran past 25 minutes\n", "static.log": ngspice_log(6.0)}}
    with pytest.raises(budget.BudgetError, match="local.log ran out of time, and there is no such log"):
        run_budget(*tree(tmp_path, beta=beta))


def test_mismatch_samples_are_a_line_of_their_own(tmp_path):
    alpha = {"tt": {"run.log": ngspice_log(10.0)}, "tt_sample_1": {"run.log": ngspice_log(20.0)},
             "tt_sample_2": {"run.log": ngspice_log(40.0)}}
    rows = rows_of(run_budget(*tree(tmp_path, alpha=alpha)))
    assert rows["alpha"] == ["1", "10.0", "10.0", "10.0"]
    assert rows["alpha, samples"] == ["2", "30.0", "40.0", "60.0"]


def test_missing_run_log_fails(tmp_path):
    alpha = {"tt": {"run.log": ngspice_log(10.0)}, "ss_hot": {"post.log": "x = 1\n"}}
    with pytest.raises(budget.BudgetError, match="ss_hot/run.log: no such log"):
        run_budget(*tree(tmp_path, alpha=alpha))


def test_log_without_elapsed_line_fails(tmp_path):
    alpha = {"tt": {"run.log": "delay = 1e-9\nTotal analysis time (seconds) = 12.5\nngspice-45 done\n"}}
    with pytest.raises(budget.BudgetError, match="no 'Total elapsed time' line"):
        run_budget(*tree(tmp_path, alpha=alpha))


@pytest.mark.parametrize("word", ["1.2.3", "", "twelve", "nan", "-4"])
def test_garbled_elapsed_time_fails(tmp_path, word):
    alpha = {"tt": {"run.log": f"Total elapsed time (seconds) = {word} \n"}}
    with pytest.raises(budget.BudgetError, match="tt/run.log"):
        run_budget(*tree(tmp_path, alpha=alpha))


def test_empty_build_folder_fails(tmp_path):
    (tmp_path / "build").mkdir()
    _, config = tree(tmp_path / "other")
    with pytest.raises(budget.BudgetError, match="no report"):
        run_budget(tmp_path / "build", config)


def test_report_without_spec_folder_fails(tmp_path):
    build, config = tree(tmp_path)
    shutil.rmtree(build / "spec")
    with pytest.raises(budget.BudgetError, match="no spec folder"):
        run_budget(build, config)


def test_bench_without_run_folder_fails(tmp_path):
    build, config = tree(tmp_path)
    shutil.rmtree(build / "spec/beta")
    with pytest.raises(budget.BudgetError, match="bench beta has no run folder"):
        run_budget(build, config)


def test_bench_with_empty_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="bench alpha has no run"):
        run_budget(*tree(tmp_path, alpha={}))


def test_unknown_bench_folder_fails(tmp_path):
    build, config = tree(tmp_path)
    (build / "spec/gamma/tt").mkdir(parents=True)
    with pytest.raises(budget.BudgetError, match="gamma is no bench"):
        run_budget(build, config)


def test_fault_without_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="fault open_via has no folder"):
        run_budget(*tree(tmp_path, faults={"short_alpha/run/spec/alpha": {"tt": {"run.log": ngspice_log(1.0)}}}))


def test_spec_fault_without_bench_runs_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="short_alpha"):
        run_budget(*tree(tmp_path, faults={"short_alpha": {}, "open_via": {}}))


def test_fault_run_without_elapsed_line_fails(tmp_path):
    faults = {"short_alpha/run/spec/alpha": {"tt": {"run.log": "ngspice-45 done\n"}}, "open_via": {}}
    with pytest.raises(budget.BudgetError, match="short_alpha/run/spec/alpha/tt/run.log"):
        run_budget(*tree(tmp_path, faults=faults))


def test_commit_is_needed(tmp_path):
    with pytest.raises(budget.BudgetError, match="give --commit"):
        run_budget(*tree(tmp_path), commit=None)


def test_commit_from_report(tmp_path):
    build, config = tree(tmp_path, report={"verdict": "PASS", "commit": "feed123", "checks": {}})
    assert "of commit feed123 (SIGNOFF PASS)" in run_budget(build, config, commit=None)


def test_check_without_seconds_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="check drc has no status or seconds"):
        run_budget(*tree(tmp_path, report={"verdict": "OPEN", "checks": {"drc": {"status": "pass"}}}))


def test_file_times_time_a_log_without_elapsed_line(tmp_path):
    # a fresh log's file times span almost nothing, so every log that prints its time here says 0
    alpha = {"tt": {"run.log": ngspice_log(0.0)}, "ss_hot": {"run.log": "ngspice-45 done\n"}}
    beta = {"tt": {"command.log": "", "static.log": ngspice_log(0.0)}}
    faults = {"short_alpha/run/spec/alpha": {"tt": {"run.log": ngspice_log(0.0)}}, "open_via": {}}
    build, config = tree(tmp_path, alpha=alpha, beta=beta, faults=faults)
    late = build / "spec/alpha/ss_hot/run.log"
    stamp = late.stat().st_mtime_ns + 3_000_000_000
    os.utime(late, ns=(stamp, stamp))
    text = run_budget(build, config, file_times=True)
    cells = rows_of(text)["alpha (file times)"]
    assert cells[0] == "2" and 2.9 < float(cells[2]) < 3.5
    assert "Rows marked (file times)" in text


def test_file_times_of_an_unfinished_log_fail(tmp_path):
    alpha = {"tt": {"run.log": ngspice_log(0.0)}, "ss_hot": {"run.log": "16384 1/f noise values in time domain created\n"}}
    with pytest.raises(budget.BudgetError, match="ss_hot/run.log: ngspice did not finish"):
        run_budget(*tree(tmp_path, alpha=alpha), file_times=True)


def test_file_times_must_agree_with_elapsed_line(tmp_path):
    alpha = {"tt": {"run.log": ngspice_log(60.0)}, "ss_hot": {"run.log": "ngspice-45 done\n"}}
    with pytest.raises(budget.BudgetError, match="file times are .* off its elapsed line"):
        run_budget(*tree(tmp_path, alpha=alpha), file_times=True)


def test_file_times_need_a_log_to_bear_them_out(tmp_path):
    alpha = {"tt": {"run.log": "ngspice-45 done\n"}}
    beta = {"tt": {"command.log": "", "static.log": "ngspice-45 done\n"}}
    faults = {"short_alpha/run/spec/alpha": {"tt": {"run.log": "ngspice-45 done\n"}}, "open_via": {}}
    with pytest.raises(budget.BudgetError, match="nothing bears out the file times"):
        run_budget(*tree(tmp_path, alpha=alpha, beta=beta, faults=faults), file_times=True)


def test_command_line_writes_table_and_fails_in_one_line(tmp_path):
    build, config = tree(tmp_path)
    out = tmp_path / "budget_table.rst"
    script = [sys.executable, str(ROOT / "tb/budget.py"), str(build), "--run", "T2", "--commit", "abc1234", "--config", str(config)]
    done = subprocess.run(script + ["--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == ""
    assert out.read_text().startswith(".. Generated by tb/budget.py")

    shutil.rmtree(build / "spec/alpha/tt")
    (build / "spec/alpha/tt").mkdir()
    out.unlink()
    done = subprocess.run(script + ["--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0 and not out.exists()
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("budget: ") and "run.log" in done.stderr


def born(path):
    return float(subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True, check=True).stdout)


@pytest.mark.parametrize("off, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_file_times_just_inside_and_past_tolerance(tmp_path, off, passes):
    log = tmp_path / "run.log"
    log.write_text(ngspice_log(100.0))
    stamp = born(log) + 100.0 + off
    os.utime(log, (stamp, stamp))
    logs = budget.Logs(file_times=True)
    if passes:
        assert logs.seconds(log) == (100.0, None) and abs(logs.worst - abs(off)) < 0.01
    else:
        with pytest.raises(budget.BudgetError, match="off its elapsed line"):
            logs.seconds(log)


def test_fault_run_report_gives_its_wall_time(tmp_path):
    build, config = tree(tmp_path)
    write(build / "faults/open_via/run/report.json", json.dumps({"checks": {"lvs": {"status": "fail", "seconds": 10.0}}}))
    assert rows_of(run_budget(build, config))["faults: lvs with open_via planted"] == ["fail", "10.0"]
    write(build / "faults/open_via/run/report.json", "{")
    with pytest.raises(budget.BudgetError, match="open_via/run/report.json"):
        run_budget(build, config)
