"""Flow report known-answer tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_report_in_ps():
    result = flow.parse_report(read("flow_report_ps.txt"), "rx_lane", "slow")
    assert result["setup_slack_ns"] == pytest.approx(-0.0366)
    assert result["hold_slack_ns"] == pytest.approx(0.0125)
    assert result["cells"] == 3412
    assert result["cell_area_um2"] == pytest.approx(812.4)
    assert (result["die_width_um"], result["die_height_um"]) == pytest.approx((49.068, 48.960))


def test_report_in_ns_gives_the_same_slack():
    in_ns = flow.parse_report(read("flow_report_ns.txt"), "rx_lane", "slow")
    in_ps = flow.parse_report(read("flow_report_ps.txt"), "rx_lane", "slow")
    assert in_ns["setup_slack_ns"] == pytest.approx(in_ps["setup_slack_ns"])
    assert in_ns["hold_slack_ns"] == pytest.approx(in_ps["hold_slack_ns"])


@pytest.mark.parametrize("name", ["flow_report_garbled.txt", "flow_report_no_end.txt", "flow_report_no_hold.txt",
                                  "flow_report_unconstrained.txt", "flow_report_microseconds.txt"])
def test_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_report(read(name), "rx_lane", "slow")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report("", "rx_lane", "slow")


def test_report_of_another_block_or_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(read("flow_report_ps.txt"), "rx_common", "slow")
    with pytest.raises(flow.FlowError):
        flow.parse_report(read("flow_report_ps.txt"), "rx_lane", "fast")


def test_route_violations_of_the_last_iteration():
    assert flow.parse_route_log(read("flow_route.log"), "rx_lane") == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.log", "flow_route_unrouted.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(read(name), "rx_lane")


def block(setup_slow, hold_slow, setup_fast, hold_fast, violations):
    return {"slow": {"setup_slack_ns": setup_slow, "hold_slack_ns": hold_slow},
            "fast": {"setup_slack_ns": setup_fast, "hold_slack_ns": hold_fast}, "route_violations": violations}


@pytest.mark.parametrize("order", [["coulane_tx", "rx_lane", "rx_common"], ["rx_common", "rx_lane", "coulane_tx"]])
def test_worst_of_unequal_blocks_in_both_orders(order):
    blocks = {"coulane_tx": block(0.050, 0.004, 0.120, -0.002, 0),
              "rx_lane": block(-0.030, 0.010, 0.090, 0.008, 4),
              "rx_common": block(0.020, -0.006, 0.070, 0.015, 1)}
    results = {name: blocks[name] for name in order}
    figures = flow.worst(results, order)
    assert figures == pytest.approx({"setup_slack_slow_ns": -0.030, "hold_slack_slow_ns": -0.006,
                                     "setup_slack_fast_ns": 0.070, "hold_slack_fast_ns": -0.002,
                                     "route_violations": 4})


def test_worst_swaps_with_the_values():
    first = block(0.010, 0.020, 0.030, 0.040, 0)
    second = block(0.040, 0.030, 0.020, 0.010, 2)
    one = flow.worst({"coulane_tx": first, "rx_lane": second}, ["coulane_tx", "rx_lane"])
    other = flow.worst({"coulane_tx": second, "rx_lane": first}, ["coulane_tx", "rx_lane"])
    assert one == other
    assert one["setup_slack_slow_ns"] == pytest.approx(0.010)
    assert one["hold_slack_fast_ns"] == pytest.approx(0.010)


def test_worst_with_a_block_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({"rx_lane": block(0.0, 0.0, 0.0, 0.0, 0)}, ["coulane_tx", "rx_lane"])


def test_block_sources_follow_the_hierarchy():
    names = {block: [path.name for path in flow.block_sources(block)] for block in flow.BLOCKS}
    assert {"coulane_pkg.sv", "rx_lane.sv", "rx_lane_fifo.sv", "rx_lane_align.sv"} <= set(names["rx_lane"])
    assert "rx_sequencer.sv" not in names["rx_lane"] and "tx_gearbox.sv" not in names["rx_lane"]
    assert {"rx_sequencer.sv", "rx_registers.sv"} <= set(names["rx_common"])
    assert "rx_lane_fifo.sv" not in names["rx_common"]
    assert "tx_gearbox.sv" in names["coulane_tx"] and "rx_lane.sv" not in names["coulane_tx"]


@pytest.mark.parametrize("instance, placed", [("child c (.a(a));", True), ("child #(.N(2)) c (.a(a));", True),
                                               ("// child c (.a(a));", False), ("/* child c (.a(a)); */", False)])
def test_block_sources_read_instances_not_comments(tmp_path, instance, placed):
    (tmp_path / "pkg.sv").write_text("package pkg;\nendpackage\n")
    (tmp_path / "top.sv").write_text(f"module top (input logic a);\n  {instance}\nendmodule\n")
    (tmp_path / "child.sv").write_text("module child #(parameter N = 1) (input logic a);\nendmodule\n")
    names = [path.name for path in flow.block_sources("top", tmp_path)]
    assert names == (["child.sv", "pkg.sv", "top.sv"] if placed else ["pkg.sv", "top.sv"])


def test_block_sources_of_an_unknown_block_fail(tmp_path):
    (tmp_path / "top.sv").write_text("module top ();\nendmodule\n")
    with pytest.raises(flow.FlowError):
        flow.block_sources("nomodule", tmp_path)
