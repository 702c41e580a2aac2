"""Lane bench start state"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402

LINE = """* deskew_line
.subckt deskew_line clock_in code0 code1 clock_out vdd vss
Nbufp n0 clock_in vdd vdd pmos_lvt l=21n nfin=2
Rs1 m1 n1 {100*res_scale} m=1
C1_1 n1 x1_1 {0.8f*cap_scale} m=1
Nsw1_1 x1_1 code1 vss vss nmos_lvt l=21n nfin=4
R1_1 x1_1 vdd {1e6*res_scale} m=1
C0_1 n1 x0_1 {0.4f*cap_scale} m=1
R0_1 vdd x0_1 {1e6*res_scale} m=1
Rpull clock_out vdd {1e6*res_scale} m=1
Cwire_x1_1 x1_1 vss {0.15f*wire_scale}
.ends
"""
LANE_TEXT = """.subckt rx_data_lane pad clock_in
+ vdd vss
Xdeskew clock_in deskew_code0 deskew_code1
+ deskewed vdd vss deskew_line
.ends rx_data_lane
"""


@pytest.mark.parametrize("name,expected", [("xrx_data.xduty.control", "xslice.xrx_data.xduty.control"),
                                           ("xrx_clock.xreceiver.bias", "xslice.xrx_clock.xreceiver.bias"),
                                           ("clock_pad", "rx_clock_pad")])
def test_lane_names(name, expected):
    print(f"start: {name} is {expected} in the lane deck")
    assert lane.lane_node(name) == expected


@pytest.mark.parametrize("name", ["vdd_rx_data", "xslice.xrx_data.ck", "lane_clock"])
def test_unknown_node_fails(name):
    print(f"start: no lane name for {name}")
    with pytest.raises(lane.BenchError):
        lane.lane_node(name)


def test_plates_are_the_nodes_held_at_vdd():
    # Either terminal order of the resistor; a port held at vdd is not a plate
    print("start: plates of a two-stage line")
    assert lane.deskew_plates(LINE, LANE_TEXT) == ["xdeskew.x0_1", "xdeskew.x1_1"]


@pytest.mark.parametrize("netlist,lane_text", [(LINE.replace("vdd {1e6", "vss {1e6").replace("R0_1 vdd", "R0_1 vss"),
                                                LANE_TEXT),
                                               (LINE, LANE_TEXT.replace("deskew_line", "delay_line")),
                                               (LINE.replace("deskew_line", "other_line"), LANE_TEXT)])
def test_plates_fail_without_a_line_or_plates(netlist, lane_text):
    print("start: a line without plates, or no line, fails")
    with pytest.raises(lane.BenchError):
        lane.deskew_plates(netlist, lane_text)


@pytest.mark.parametrize("high,drift,used", [(62.5, 0.0, True), (65.49, 0.0, True), (59.51, 0.0, True),
                                             (62.3, 0.52, True), (65.6, 0.0, False), (59.4, 0.0, False),
                                             (69.48, -0.1, False)])
def test_start_within_tolerance(high, drift, used):
    print(f"start: settle deck at {high} ps drifting {drift} ps is {'used' if used else 'not used'}")
    assert lane.usable(lane.Start({}, high, drift)) is used


def test_deck_starts_the_settled_nodes():
    print("start: .ic lines of a deck with settled nodes")
    settled = {f"xslice.xrx_data.xdeskew.x6_{k}": 0.7 for k in range(1, 11)}
    settled |= {"rx_clock_pad": 0.142, "xslice.xrx_data.xduty.control": 0.2892}
    setup = {"name": "run0", "words": 4, "bits": [1, 0] * 16, "vdd": 0.7,
             "aggressors": {}, "aggressor_ohm": 40, "even_code": 41, "odd_code": 41, "deskew_code": 36,
             "settled_nodes": settled, "stop": 3e-9, "measure_from": 2e-9}
    text = lane.deck(setup, "", False)
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ".ic v(vdd_rx_data)={vdd} v(vdd_rx_clock)={vdd}" in lines
    values = " ".join(lines)
    assert "v(rx_clock_pad)=0.142000" in values and "v(xslice.xrx_data.xduty.control)=0.289200" in values
    assert sum(values.count(f"v({node})=") for node in settled) == len(settled)
    assert "v(xslice.xrx_data.reference_even)=0.14350" in values

    # no settled nodes, no supply or slow-node lines
    setup["settled_nodes"] = {}
    assert [line for line in lane.deck(setup, "", False).splitlines() if line.startswith(".ic")] == [lines[0]]
