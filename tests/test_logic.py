"""Sequencer bench in Icarus: reading its figures, and the bench on the RTL."""

import shutil
import subprocess

import pytest

from pomir import logic

BENCH_LOG = """     0.0 us  power-up
FAIL at 162.0 us: gap after M1 lasted 1 cycles, not 2
further failures are counted without a line
outputs known            156964 checks
failures = 3
tb/pomir_sequencer_tb.sv:703: $finish called at 156975000000 (1ps)
"""

RESET_LOG = """trial 0: pins unknown, then reset from rst_n
36096 checks of 25 outputs
unknown_outputs = 12
"""


def test_figures_of_known_logs():
    print("reading failures and unknown_outputs from known logs")
    assert logic.figure(BENCH_LOG, "failures") == 3
    assert logic.figure(RESET_LOG, "unknown_outputs") == 12


def test_a_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.figure(BENCH_LOG.replace("failures = 3\n", ""), "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures = 2.5", "failures =", "failures: 3"])
def test_a_garbled_figure_fails(line):
    print(f"checking that {line!r} is refused")
    with pytest.raises(logic.LogicError):
        logic.figure(BENCH_LOG.replace("failures = 3", line), "failures")


def test_a_repeated_figure_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.figure(BENCH_LOG + "failures = 0\n", "failures")


def test_a_build_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", ("rtl/no_such_sequencer.sv",))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_the_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    print("running the sequencer bench and reset test on rtl/pomir_sequencer.sv", flush=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert logic.figure(out, "failures") == 0
    assert logic.figure(out, "unknown_outputs") == 0


def test_the_gap_fault_is_caught(tmp_path, monkeypatch, capsys):
    print("running the sequencer bench on a copy with tests/faults/sequencer_gap.patch", flush=True)
    for folder in ("rtl", "tb"):
        shutil.copytree(logic.ROOT / folder, tmp_path / folder)
    patch = logic.ROOT / "tests/faults/sequencer_gap.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 0
    assert logic.figure(capsys.readouterr().out, "failures") > 0
