"""Seconds a bench from the times of its run files."""

import os

import pytest

from pomir import ci_times


def make_run(root, path, start, end, stem="run"):
    run = root / path
    run.mkdir(parents=True, exist_ok=True)
    (run / f"{stem}.log.cmd").write_text("ngspice -b run.sp\n")
    (run / f"{stem}.log").write_text("done\n")
    os.utime(run / f"{stem}.log.cmd", (start, start))
    os.utime(run / f"{stem}.log", (end, end))
    return run


def test_benches_add_their_runs_and_take_their_share(tmp_path):
    make_run(tmp_path, "spec/cycle/tt", 1000, 1300)
    make_run(tmp_path, "spec/cycle/ss_cold", 1000, 1100)
    make_run(tmp_path, "spec/mirror/tt", 1000, 1100)
    make_run(tmp_path, "faults/pass_replica_ratio/run/spec/limit/tt", 1000, 1050)
    make_run(tmp_path, "faults/pass_replica_ratio", 900, 2000)
    print("checking three benches of known times")
    benches = ci_times.collect([tmp_path])
    assert sorted(benches["cycle"]) == [100, 300]
    assert benches["faults/pass_replica_ratio/limit"] == [50]
    text, total = ci_times.table(benches)
    assert total == 550
    rows = text.split("\n")
    assert rows[2] == "| cycle | 2 | 200 | 400 | 72.7 % |"
    assert rows[3] == "| mirror | 1 | 100 | 100 | 18.2 % |"
    assert rows[-1] == "| all | 4 | | 550 | 100 % |"


def test_largest_share_comes_first_in_either_order(tmp_path):
    make_run(tmp_path, "spec/alpha/tt", 0, 10)
    make_run(tmp_path, "spec/beta/tt", 0, 30)
    first = ci_times.table(ci_times.collect([tmp_path]))[0].split("\n")[2]
    assert first.startswith("| beta |")
    other = tmp_path / "other"
    make_run(other, "spec/alpha/tt", 0, 30)
    make_run(other, "spec/beta/tt", 0, 10)
    assert ci_times.table(ci_times.collect([other]))[0].split("\n")[2].startswith("| alpha |")


def test_two_configurations_are_named(tmp_path):
    make_run(tmp_path / "pomir", "spec/cycle/tt", 0, 10)
    make_run(tmp_path / "pomir_mirror", "spec/mirror/tt", 0, 10)
    benches = ci_times.collect([tmp_path / "pomir", tmp_path / "pomir_mirror"])
    assert set(benches) == {"pomir: cycle", "pomir_mirror: mirror"}


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(ci_times.TimesError, match="no sign-off run folder"):
        ci_times.collect([tmp_path / "absent"])
    with pytest.raises(ci_times.TimesError, match="no bench run"):
        ci_times.collect([tmp_path])
    run = make_run(tmp_path, "spec/cycle/tt", 0, 10)
    (run / "run.log").unlink()
    with pytest.raises(ci_times.TimesError, match="no run.log"):
        ci_times.collect([tmp_path])
    assert ci_times.main([str(tmp_path / "absent")]) == 1


def test_a_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path, "spec/cycle/tt", 100, 10)
    with pytest.raises(ci_times.TimesError, match="older"):
        ci_times.collect([tmp_path])


def test_command_benches_count_and_fault_wrappers_do_not(tmp_path):
    make_run(tmp_path, "spec/model/tt", 0, 40, stem="command")
    make_run(tmp_path, "faults/hold_cap_a/run/spec/model_range/tt", 0, 20, stem="command")
    make_run(tmp_path, "faults/hold_cap_a", 0, 500)
    benches = ci_times.collect([tmp_path])
    assert benches == {"model": [40], "faults/hold_cap_a/model_range": [20]}
