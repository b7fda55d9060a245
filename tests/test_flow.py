"""Flow figures from the stock flow's reports and the timing logs."""

from pathlib import Path

import pytest

from pomir import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_routing_and_antenna_counts_are_the_last_ones():
    print("routing ends at 3 violations after 53 and 12, antennas at 2 nets after 4")
    assert flow.routing_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3
    assert flow.antenna_violations(case("flow_route.log")) == 2


def test_a_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.routing_violations(log, "") == 0
    assert flow.antenna_violations(log) == 0


def test_a_drc_report_that_disagrees_with_the_log_fails():
    report = case("flow_route_drc.rpt")
    shorter = report.split("violation type: Metal Spacing")[0]
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.routing_violations(case("flow_route.log"), shorter)


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n",
                                 "Completing 100% with 0 violations.\n"])
def test_a_route_log_without_a_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(log, "")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_slacks_known_answers():
    assert flow.slacks(case("flow_sta_slow.log")) == (19.8046, 0.3109)
    assert flow.slacks(case("flow_sta_fast.log")) == (21.25, -0.042)


def test_the_worst_corner_is_taken_either_way():
    slow, fast = flow.slacks(case("flow_sta_slow.log")), flow.slacks(case("flow_sta_fast.log"))
    print("slow has the worse setup slack and fast the worse hold slack")
    assert flow.worst({"slow": slow, "fast": fast}) == (19.8046, -0.042)
    assert flow.worst({"fast": fast, "slow": slow}) == (19.8046, -0.042)
    assert flow.worst({"slow": (3.0, 0.1), "fast": (1.5, 0.2)}) == (1.5, 0.1)
    assert flow.worst({"slow": (1.5, 0.2), "fast": (3.0, 0.1)}) == (1.5, 0.1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize("change", [("worst slack min 0.3109\n", ""),
                                    ("worst slack max 19.8046", "worst slack max INF"),
                                    ("worst slack max 19.8046", "worst slack max nan"),
                                    ("worst slack min 0.3109", "worst slack min 0.3l09"),
                                    ("worst slack max 19.8046\n", "worst slack max 19.8046\nworst slack max 1.0\n")])
def test_a_garbled_timing_log_fails(change):
    garbled = case("flow_sta_slow.log").replace(*change)
    assert garbled != case("flow_sta_slow.log")
    with pytest.raises(flow.FlowError):
        flow.slacks(garbled)


def test_a_constrained_log_passes():
    flow.check_constraints(case("flow_sta_slow.log"))
    flow.check_constraints(case("flow_sta_fast.log"))


@pytest.mark.parametrize("warning", ["Warning: There are 6 unconstrained endpoints.\n  pins_meta[0]$_DFF_PN0_/D\n",
                                     "Warning: There is 1 input port missing set_input_delay.\n  limit\n"])
def test_a_port_or_endpoint_left_out_of_the_sdc_fails(warning):
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.check_constraints(warning + case("flow_sta_slow.log"))


def test_cell_count_leaves_out_fill_and_taps():
    assert flow.cell_count(case("flow_final_report.log")) == 218
    with pytest.raises(flow.FlowError):
        flow.cell_count("Cell type report:\n")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed routing log"):
        flow.read(tmp_path / "5_2_route.log", "detailed routing log")


def test_a_flow_that_cannot_start_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "FLOW_HOME" in printed.err


def test_a_failing_flow_is_an_error(tmp_path, monkeypatch):
    home, kit = tmp_path / "orfs", tmp_path / "pdk"
    home.mkdir()
    (kit / "sky130A").mkdir(parents=True)
    (home / "Makefile").write_text("all:\n\t@echo Running floorplan.tcl, stage 2_1_floorplan\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(flow.FlowError, match="exit code 2"):
        flow.run_flow(flow.environment(), tmp_path / "work")
    assert "2_1_floorplan" in (tmp_path / "work" / "flow.log").read_text()
