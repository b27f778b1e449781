import json

import pytest

from trswitch import flow

CASES = flow.ROOT / "tests" / "cases"


def session(setup, hold):
    return f"noise\nsetup_slack = {setup}\nhold_slack = {hold}\n"


def test_slacks_in_ns():
    assert flow.slacks(session("1.5e-9", "-2e-10")) == pytest.approx({"setup": 1.5, "hold": -0.2})


@pytest.mark.parametrize("text", [
    "setup_slack = 1e-9\n",
    session("1e-9", "abc"),
    session("1e30", "1e-9"),
    session("1e-9", "1e-9") + "hold_slack = 2e-9\n",
])
def test_missing_garbled_or_unbounded_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_worst_slack_in_both_orders():
    slow_worse = flow.timing({"slow": session("1e-9", "4e-9"), "fast": session("3e-9", "2e-9")})
    assert slow_worse["worst_slack_ns"] == pytest.approx(1.0)
    assert slow_worse["fast_hold_slack_ns"] == pytest.approx(2.0)
    fast_worse = flow.timing({"slow": session("3e-9", "4e-9"), "fast": session("2e-9", "-5e-10")})
    assert fast_worse["worst_slack_ns"] == pytest.approx(-0.5)


def test_route_errors():
    assert flow.route_errors(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(flow.FlowError):
        flow.route_errors(json.dumps({"detailedroute__route__wirelength": 300}))
    with pytest.raises(flow.FlowError):
        flow.route_errors(json.dumps({"detailedroute__route__drc_errors": "3"}))


def test_drc_markers():
    assert flow.drc_items((CASES / "drc_two_markers.lyrdb").read_text()) == 2
    with pytest.raises(flow.FlowError):
        flow.drc_items("<report-database><categories/></report-database>")
    with pytest.raises(flow.FlowError):
        flow.drc_items("<report-database><items>")


def test_netlist_reads_continued_lines():
    ports, instances = flow.subcircuit((CASES / "flow_netlist.cdl").read_text())
    assert ports == ("boost", "kick", "mode", "rst_n", "VDD", "VSS")
    assert instances["Xtx_delay_1"] == ("sg13g2_dlygate4sd3_1", ("tx_delay1", "net11", "VDD", "VSS"))
    assert flow.delay_cells_missing(instances) == []
    assert len(flow.logic_cells(instances)) == 11


def test_lost_delay_cell_is_found():
    text = (CASES / "flow_netlist.cdl").read_text().replace("Xrx_delay_3 rx_delay3 rx_delay2 VDD VSS sg13g2_dlygate4sd3_1\n", "")
    assert flow.delay_cells_missing(flow.subcircuit(text)[1]) == ["rx_delay_3"]


def test_differences_ignore_fill_and_find_logic():
    text = (CASES / "flow_netlist.cdl").read_text()
    built = flow.subcircuit(text)
    assert flow.differences(built, flow.subcircuit(text.replace("XFILLER_0_1 VDD VSS sg13g2_fill_2\n", ""))) == []
    assert flow.differences(built, flow.subcircuit(flow.committed_text(text))) == []
    resized = flow.subcircuit(text.replace("sg13g2_and2_2", "sg13g2_and2_1"))
    assert [line.split(":")[0] for line in flow.differences(built, resized)] == ["X_04_"]
    rewired = flow.subcircuit(text.replace("X_04_ net11 net4 net3", "X_04_ net11 net3 net4"))
    assert len(flow.differences(built, rewired)) == 1
    reordered = flow.subcircuit(text.replace("boost kick mode", "kick boost mode"))
    assert flow.differences(built, reordered)[0].startswith("ports")


@pytest.mark.parametrize("text", [
    "* nothing\n",
    ".subckt other a b\nXa a b sg13g2_inv_1\n.ends\n",
    ".subckt trsw_ctrl a b\nR1 a b 10\n.ends\n",
])
def test_unreadable_netlist_fails(text):
    with pytest.raises(flow.FlowError):
        flow.subcircuit(text)


def test_committed_netlist_matches_its_header():
    text = flow.NETLIST.read_text()
    assert text.splitlines()[0] == flow.HEADER
    assert flow.delay_cells_missing(flow.subcircuit(text)[1]) == []
