import pytest

from trswitch import crossings
from trswitch.crossings import Figures

CROSSING = "slow_cold_low"
BYPASS = {"r_on_ohm": 1200.0, "r_off_mohm": 1e9}
DRV_TIMES = {"rx_channel_on_ns_fast": 5.0, "sh_channel_on_ns_fast": 4.0,
             "rx_channel_on_ns_normal": 250.0, "sh_channel_on_ns_normal": 120.0}
BOOST = {"boost_width_min_ns": 17.0, "kick_width_min_us": 2.0, "boost_power_up_peak_v": 0.0,
         "boost_quiet_peak_v": 0.0, "kick_power_up_peak_v": 0.0, "kick_quiet_peak_v": 0.0}


def verdict(bench, figures, others=None, error=None):
    results = {(bench, CROSSING): (None if error else Figures(figures), error)}
    for other, values in (others or {}).items():
        results[other, CROSSING] = (Figures(values), None)
    return crossings.judge(results)[bench, CROSSING]


def test_bypass_passes_and_fails_on_each_side():
    assert verdict("bypass", BYPASS) == (True, [])
    # 12 pF through 8 bypasses in 7 ns allows 4.67 kohm each
    passed, reasons = verdict("bypass", dict(BYPASS, r_on_ohm=9400.0))
    assert not passed and len(reasons) == 1 and "ns" in reasons[0]
    passed, reasons = verdict("bypass", dict(BYPASS, r_off_mohm=2.0))
    assert not passed and "channel feed" in reasons[0]


def test_boost_window_against_the_rx_arm_at_the_same_crossing():
    assert verdict("boost", BOOST, {"drv": DRV_TIMES}) == (True, [])
    passed, reasons = verdict("boost", BOOST, {"drv": dict(DRV_TIMES, rx_channel_on_ns_fast=6.0)})
    assert not passed and len(reasons) == 1 and reasons[0].startswith("window")

    # the shunt arm's boosted channel is not judged
    assert verdict("boost", BOOST, {"drv": dict(DRV_TIMES, sh_channel_on_ns_fast=9.0)}) == (True, [])


def test_missing_figure_fails():
    passed, reasons = verdict("boost", BOOST)
    assert not passed and all("no figure" in reason for reason in reasons)
    passed, reasons = verdict("ctrl", {"edge_max_ns": 0.1})
    assert not passed and reasons == ["every state decoded: no figure wrong_states"]


def test_run_that_did_not_simulate_fails():
    passed, reasons = verdict("ctrl", {}, error="ctrl.sp: ngspice failed (Timestep too small)")
    assert not passed and "did not simulate" in reasons[0]


@pytest.mark.parametrize("name, value", [("out_alone_v", 0.5), ("outb_alone_v", 2.6)])
def test_shifter_levels_within_ten_percent_of_the_rails(name, value):
    figures = {"out_alone_v": 0.0, "outb_alone_v": 3.0, "overlap_in_rise_ns": 0.3, "overlap_in_fall_ns": 0.3,
               "out_rise_edge_ns": 0.15, "out_fall_edge_ns": 0.16}
    assert verdict("lvl", figures) == (True, [])
    passed, reasons = verdict("lvl", dict(figures, **{name: value}))
    assert not passed and reasons[0].startswith("VDD alone")
