import numpy as np
import pytest

from trswitch import post
from trswitch.measure.error import MeasureError
from trswitch.post import function
from test_raw import ascii_plot

F0 = 2.4e9


def test_edges_in_order():
    time = np.arange(10.0)
    rising, falling = post.edges(time, [0, 0, 1, 1, 1, 0, 0, 1, 1, 0])
    assert rising == [2.0, 7.0]
    assert falling == [5.0, 9.0]


def test_window_needs_samples():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(MeasureError):
        post.window(time, time, 1e-9, 1e-9)


def function_raw(tmp_path, tx_gain, rx_gain, point=1):
    """tx slot from 20 to 40 ns, tones of 0.6 V emf, the load at the given share of emf / 2."""
    time = np.arange(0, 60e-9, 1 / F0 / 64)
    gate = ((time >= 20e-9) & (time < 40e-9)).astype(float)
    tone = 0.6 * np.sin(2 * np.pi * F0 * time)
    columns = {"v(ant)": np.where(gate > 0, tone * tx_gain / 2, 0.0),
               "v(rx)": np.where(gate > 0, 0.0, tone * rx_gain / 2),
               "v(gate_tx)": gate, "v(tx_source)": tone * gate, "v(ant_source)": tone * (1 - gate),
               "v(ctrl_point)": np.full(time.size, float(point))}
    rows = [(t, *(values[i] for values in columns.values())) for i, t in enumerate(time)]
    text = ascii_plot(variables=("time time", *(f"{name} voltage" for name in columns)), rows=rows)
    (tmp_path / "function.raw").write_text(text)


@pytest.mark.parametrize("tx_gain, rx_gain, tx_loss, rx_loss", [(0.5, 0.25, 6.02, 12.04), (0.25, 0.5, 12.04, 6.02)])
def test_function_losses(tmp_path, monkeypatch, capsys, tx_gain, rx_gain, tx_loss, rx_loss):
    function_raw(tmp_path, tx_gain, rx_gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tx_loss_db"]) == pytest.approx(tx_loss, abs=0.01)
    assert float(figures["rx_loss_db"]) == pytest.approx(rx_loss, abs=0.01)
    assert float(figures["worst_loss_db"]) == pytest.approx(12.04, abs=0.01)


def test_function_refuses_a_view_without_delays(tmp_path, monkeypatch):
    function_raw(tmp_path, 0.5, 0.5, point=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no delays"):
        function.main()


def test_function_without_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="function.raw"):
        function.main()


@pytest.mark.parametrize("bench", ["function", "switching", "p1db", "division", "startup", "stress"])
def test_missing_raw_fails(tmp_path, monkeypatch, bench):
    import importlib
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match=f"{bench}.raw"):
        importlib.import_module(f"trswitch.post.{bench}").main()


def test_mode_crossings_interpolated():
    from trswitch.post import switching
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    mode = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert switching.crossing(time, mode, np.full(5, 1.2)) == pytest.approx([1.5, 3.5])


def test_power_step_spans():
    from trswitch.post import p1db
    time = np.arange(12.0)
    spans = p1db.step_spans(time, np.array([-1, -1, 0, 0, 1, 1, 1, 1, 2, 2, 3, 3.0]))
    assert spans == [(2.0, 3.0), (4.0, 7.0), (8.0, 9.0), (10.0, 11.0)]
    with pytest.raises(MeasureError, match="never starts"):
        p1db.step_spans(time, np.array([-1, -1, 0, 0, 1, 1, 1, 1, 2, 2, 2, 2.0]))
    with pytest.raises(MeasureError, match="step 1 never starts"):
        p1db.step_spans(time, np.full(12, -1.0))
    ramps = p1db.step_spans(time, np.array([-1, -0.5, 0, 0, 0.5, 1, 1, 1.5, 2, 2, 2.5, 3.0]))
    assert ramps == [(2.0, 3.0), (5.0, 6.0), (8.0, 9.0), (11.0, 11.0)]
    with pytest.raises(MeasureError, match="more than 4"):
        p1db.step_spans(time, np.array([-1, -1, 0, 0, 1, 1, 1, 1, 2, 2, 3, 4.0]))


def compressed_db(power_dbm, p1db_dbm):
    """Gain that falls with the available power in mW and is 1 dB below its -10 dBm value at p1db_dbm."""
    slope = 1 / (10 ** (p1db_dbm / 10) - 0.1)
    return -3.0 - slope * 10 ** (np.asarray(power_dbm) / 10)


def p1db_raw(path, powers, p1db_dbm, drift_db=(0, 0, 0, 0), lows=(1.0, 0.2, -0.5, -0.5), onset_v=None, dwell=18e-9,
             settling=None):
    """Power steps of the given dwell after 1 ns at rest, each gain moving by drift_db over its dwell.

    The drift is a straight line, or an exponential with settling time constants in a dwell. The lowest arm
    node of each step is lows, or onset_v over the first 3 ns of every step when given.
    """
    time = np.arange(0, 1e-9 + len(powers) * dwell, 1 / F0 / 32)
    step = np.clip(np.floor((time - 1e-9) / dwell), -1, len(powers) - 1)
    index = step.astype(int).clip(0)
    into = (time - 1e-9 - index * dwell) / dwell
    emf = np.where(step < 0, 0.0, 2 * np.sqrt(0.1 * 10 ** (np.asarray(powers)[index] / 10)))
    shape = (1 - np.exp(-settling * into)) / (1 - np.exp(-settling)) if settling else into
    gain = compressed_db(np.asarray(powers)[index], p1db_dbm) + np.asarray(drift_db)[index] * shape
    tone = np.sin(2 * np.pi * F0 * time)
    columns = {"v(step)": step, "v(tx_source)": emf * tone, "v(ant)": emf / 2 * 10 ** (gain / 20) * tone}
    for arm in ("xatx", "xarx"):
        for node in range(14):
            columns[f"v(xdut.xcore.{arm}.n{node})"] = np.full(time.size, 1.5)
    columns["v(xdut.xcore.xatx.n0)"] = np.where(step < 0, 1.5, np.asarray(lows)[index])
    if onset_v is not None:
        columns["v(xdut.xcore.xatx.n0)"] = np.where((step >= 0) & (into * dwell < 3e-9), onset_v, columns["v(xdut.xcore.xatx.n0)"])
    rows = [(t, *(values[i] for values in columns.values())) for i, t in enumerate(time)]
    path.write_text(ascii_plot(variables=("time time", *(f"{name} voltage" for name in columns)), rows=rows))


def p1db_figures(tmp_path, monkeypatch, capsys, *args, **options):
    from trswitch.post import p1db
    p1db_raw(tmp_path / "p1db.raw", *args, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    p1db.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("p1db_dbm, lows, lowest", [(15.6, (1.0, 0.2, -0.5, -0.4), 0.2),
                                                     (17.5, (0.3, 0.6, -0.5, -0.4), 0.3)])
def test_p1db_against_small_signal(tmp_path, monkeypatch, capsys, p1db_dbm, lows, lowest):
    figures = p1db_figures(tmp_path, monkeypatch, capsys, (-10, 15, 16.5, 18), p1db_dbm, lows=lows)
    assert figures["small_signal_gain_db"] == pytest.approx(float(compressed_db(-10, p1db_dbm)), abs=1e-3)
    assert figures["step3_dbm"] == pytest.approx(16.5, abs=1e-3)
    assert figures["in_p1db_dbm"] == pytest.approx(p1db_dbm, abs=0.02)
    assert figures["min_node_v"] == pytest.approx(lowest, abs=1e-3)
    assert figures["settling_shift_db"] < 1e-3


def test_settling_left_as_a_geometric_series():
    from trswitch.post import p1db
    assert p1db.left_to_settle(-0.02, -0.01) == pytest.approx(-0.01)
    assert p1db.left_to_settle(0.04, 0.01) == pytest.approx(0.01 / 3)
    assert p1db.left_to_settle(0.004, 0.003) == pytest.approx(0.009)
    assert p1db.left_to_settle(0.0, -0.002) == pytest.approx(-0.006)
    assert p1db.left_to_settle(-0.001, 0.0015) == pytest.approx(0.0045)
    assert p1db.left_to_settle(0.0, 0.0) == 0.0


@pytest.mark.parametrize("middle, last", [(0.01, 0.01), (0.01, 0.02), (-0.01, 0.01), (0.0, 0.005), (0.002, -0.004)])
def test_settling_refuses_a_drift_that_grows_stays_or_reverses(middle, last):
    from trswitch.post import p1db
    with pytest.raises(MeasureError, match="not settling"):
        p1db.left_to_settle(middle, last)


def test_p1db_steps_in_falling_order(tmp_path, monkeypatch, capsys):
    figures = p1db_figures(tmp_path, monkeypatch, capsys, (-10, 18, 16.5, 15), 16.0, lows=(1.0, -0.5, -0.4, 0.3),
                           onset_v=0.1)
    assert figures["step4_dbm"] == pytest.approx(15.0, abs=1e-3)
    assert figures["in_p1db_dbm"] == pytest.approx(16.0, abs=0.02)
    assert figures["min_node_v"] == pytest.approx(0.3, abs=1e-3)


def test_p1db_refuses_unsettled_steps(tmp_path, monkeypatch, capsys):
    # a settling step far from the crossing weighs little in the parabola, so its drift is let through
    figures = p1db_figures(tmp_path, monkeypatch, capsys, (-10, 15, 16.5, 18), 16.0, drift_db=(0, 0, 0, -0.02),
                           settling=3, dwell=60e-9)
    assert figures["in_p1db_dbm"] == pytest.approx(16.0, abs=0.02)
    with pytest.raises(MeasureError, match="not settled"):
        p1db_figures(tmp_path, monkeypatch, capsys, (-10, 15, 16.5, 18), 16.0, drift_db=(0, -0.1, -0.1, 0),
                     settling=1, dwell=60e-9)
    with pytest.raises(MeasureError, match="not settled"):
        p1db_figures(tmp_path, monkeypatch, capsys, (-10, 15, 16.5, 18), 16.0, drift_db=(0.1, 0, 0, 0), settling=1,
                     dwell=60e-9)


@pytest.mark.parametrize("drift_db", [(0, 0, 0, -0.02), (0, 0, 0.01, 0)])
def test_p1db_refuses_a_step_that_drifts_steadily(tmp_path, monkeypatch, capsys, drift_db):
    with pytest.raises(MeasureError, match="step 4 at 18.00 dBm: .*not settling|step 3 at 16.50 dBm: .*not settling"):
        p1db_figures(tmp_path, monkeypatch, capsys, (-10, 15, 16.5, 18), 16.0, drift_db=drift_db, dwell=60e-9)


def test_p1db_above_the_top_step_is_a_lower_bound(tmp_path, monkeypatch, capsys):
    figures = p1db_figures(tmp_path, monkeypatch, capsys, (-10, 16.5, 18, 19.5), 20.5, lows=(1.0, 0.3, 0.1, -0.1))
    assert figures["in_p1db_above_dbm"] == pytest.approx(19.5, abs=1e-3)
    assert figures["in_p1db_dbm"] == pytest.approx(19.5, abs=1e-3)
    # every compression step lies above 15 dBm, so the node figure is the lowest one's
    assert figures["node_power_dbm"] == pytest.approx(16.5, abs=1e-3)
    assert figures["min_node_v"] == pytest.approx(0.3, abs=1e-3)


def test_p1db_below_the_node_limit_steps(tmp_path, monkeypatch, capsys):
    figures = p1db_figures(tmp_path, monkeypatch, capsys, (-10, 13.5, 15, 16.5), 15.4, lows=(1.0, 0.2, 0.05, -0.3))
    assert figures["in_p1db_dbm"] == pytest.approx(15.4, abs=0.02)
    assert figures["node_power_dbm"] == pytest.approx(15.0, abs=1e-3)
    assert figures["min_node_v"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("powers, p1db_dbm, message", [((-10, 15, 16.5, 18), 14.5, "not bracketed"),
                                                         ((0, 15, 16.5, 18), 16.0, "not small-signal")])
def test_p1db_refuses_what_it_cannot_bracket(tmp_path, monkeypatch, capsys, powers, p1db_dbm, message):
    with pytest.raises(MeasureError, match=message):
        p1db_figures(tmp_path, monkeypatch, capsys, powers, p1db_dbm)


def stack_raw(path, arm, shares):
    """Four stack nodes of one arm over eight cycles, the devices taking the given shares of 2 V."""
    time = np.arange(0, 8 / F0, 1 / F0 / 128)
    fractions = np.concatenate(([0.0], np.cumsum(shares)))
    swing = 2.0 * np.sin(2 * np.pi * F0 * time)
    columns = {f"v(xdut.{arm}.n{index})": 3.0 + fraction * swing for index, fraction in enumerate(fractions)}
    rows = [(t, *(values[i] for values in columns.values())) for i, t in enumerate(time)]
    path.write_text(ascii_plot(variables=("time time", *(f"{name} voltage" for name in columns)), rows=rows))


@pytest.mark.parametrize("rx_mode, isolation", [((0.5, 0.3, 0.2), (0.4, 0.3, 0.3)), ((0.4, 0.3, 0.3), (0.2, 0.3, 0.5))])
def test_division_takes_the_worse_tx_mode(tmp_path, monkeypatch, capsys, rx_mode, isolation):
    from trswitch.post import division
    stack_raw(tmp_path / "division.raw", "xarx", (0.3, 0.34, 0.36))
    stack_raw(tmp_path / "division_rx.raw", "xatx", rx_mode)
    stack_raw(tmp_path / "division_isolation.raw", "xatx", isolation)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    division.main()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["worst_share"] == pytest.approx(0.36, abs=1e-3)
    assert figures["tx_rx_share_m1"] == pytest.approx(rx_mode[0], abs=1e-3)
    assert figures["tx_worst_share"] == pytest.approx(0.5, abs=1e-3)


def test_division_needs_every_mode(tmp_path, monkeypatch):
    from trswitch.post import division
    stack_raw(tmp_path / "division.raw", "xarx", (0.3, 0.34, 0.36))
    stack_raw(tmp_path / "division_rx.raw", "xatx", (0.3, 0.34, 0.36))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="division_isolation.raw"):
        division.main()


def stress_raw(path, vdd, tx_gate_follow, rx_amplitude, levels=None, pulse=False):
    """Three arms at rest with a 2 V tx-side swing on the tx arm, and a tone at rx that grows after the edge.

    Every bypass well sits 2.5 V above vdd and every bus at its off level, unless levels names a node's waveform
    as a function of time and the unit tone.
    """
    from trswitch.post import stress
    time = np.arange(0, 12 / F0, 1 / F0 / 128)
    edge = 6 / F0
    swing = np.sin(2 * np.pi * F0 * time)
    mode = np.where(time > edge, 1.2, 0.0)
    rx = rx_amplitude * np.where(time > edge, 1.0, 0.1) * swing
    if pulse:
        mode = np.where((time > 8 / F0) & (time < 9 / F0), 0.0, mode)
        rx = np.where(time > 8 / F0, 2 * rx, rx)
    columns = {"v(vdd)": np.full(time.size, vdd), "v(vddl)": np.full(time.size, 1.2), "v(mode)": mode,
               "v(rx)": rx, "v(tx_source)": 3.5566 * swing}
    for arm in ("xatx", "xarx", "xash"):
        level = 2.0 if arm == "xatx" else 0.0
        fractions = np.concatenate(([0.0], np.cumsum((0.5, 0.3, 0.2))))
        nodes = [vdd + level * (1 - fraction) * swing for fraction in fractions]
        for index, node in enumerate(nodes):
            columns[f"v(xdut.xcore.{arm}.n{index})"] = node
        for index in (1, 2, 3):
            columns[f"v(xdut.xcore.{arm}.g{index})"] = tx_gate_follow * (nodes[index - 1] - vdd) if arm == "xatx" else 0.0 * swing
        gate_bus, channel_bus = stress.BUSES[arm]
        columns[f"v(xdut.xcore.{gate_bus})"] = np.full(time.size, 0.2)
        columns[f"v(xdut.xcore.{channel_bus})"] = np.full(time.size, vdd)
        columns[f"v(xdut.xcore.{arm}.xg)"] = np.full(time.size, 0.2)
        columns[f"v(xdut.xcore.{arm}.pgg)"] = np.full(time.size, vdd)
        columns[f"v(xdut.xcore.{arm}.ngg)"] = np.zeros(time.size)
        for well, _ in stress.bypass_junctions(arm):
            columns[well] = np.full(time.size, vdd + 2.5)
    for name, waveform in (levels or {}).items():
        columns[f"v(xdut.xcore.{name})"] = waveform(time, swing)
    rows = [(t, *(values[i] for values in columns.values())) for i, t in enumerate(time)]
    path.write_text(ascii_plot(variables=("time time", *(f"{name} voltage" for name in columns)), rows=rows))


@pytest.mark.parametrize("follow, ratio", [(1.0, (3.3 + 1.0) / (3.3 + 1.0)), (0.0, (3.3 + 2.0) / (3.3 + 1.0))])
def test_stress_figures(tmp_path, monkeypatch, capsys, follow, ratio):
    from trswitch.post import stress
    stress_raw(tmp_path / "stress.raw", 3.3, follow, 0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress.main()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["atx_m1_vds_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["atx_m3_vds_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["vds_max_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["gate_ratio"] == pytest.approx(ratio, abs=2e-3)
    assert figures["min_node_v"] == pytest.approx(1.3, abs=2e-3)
    assert figures["tx_available_dbm"] == pytest.approx(15.0, abs=0.01)
    assert figures["rx_peak_dbm"] == pytest.approx(10 * np.log10(0.04 / 100 / 1e-3), abs=0.01)
    assert figures["change_iso_db"] == pytest.approx(15.0 - 10 * np.log10(0.04 / 100 / 1e-3), abs=0.02)


def test_stress_rx_pulse(tmp_path, monkeypatch, capsys):
    from trswitch.post import stress
    stress_raw(tmp_path / "stress.raw", 3.3, 1.0, 0.2, pulse=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress.main()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    single = 15.0 - 10 * np.log10(0.04 / 100 / 1e-3)
    assert figures["single_change_iso_db"] == pytest.approx(single, abs=0.02)
    assert figures["pulse_iso_db"] == pytest.approx(single - 20 * np.log10(2), abs=0.02)
    assert figures["change_iso_db"] == pytest.approx(figures["pulse_iso_db"], abs=1e-3)


def test_stress_needs_one_edge(tmp_path, monkeypatch):
    from trswitch.post import stress
    from trswitch.measure.error import MeasureError
    stress_raw(tmp_path / "stress.raw", 3.3, 1.0, 0.2)
    text = (tmp_path / "stress.raw").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "stress.raw").write_text(text.replace("v(mode)", "v(other)"))
    with pytest.raises(KeyError, match="v\\(mode\\)"):
        stress.main()


def test_stress_needs_rf(tmp_path, monkeypatch):
    from trswitch.post import stress
    from trswitch.measure.error import MeasureError
    stress_raw(tmp_path / "stress.raw", 3.3, 1.0, 0.2)
    text = (tmp_path / "stress.raw").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(stress, "RF_FLOOR", 5.0)
    with pytest.raises(MeasureError, match="carries"):
        stress.main()


def stress_figures(tmp_path, monkeypatch, capsys, levels):
    from trswitch.post import stress
    stress_raw(tmp_path / "stress.raw", 3.3, 1.0, 0.2, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_stress_bypass_reversed(tmp_path, monkeypatch, capsys):
    figures = stress_figures(tmp_path, monkeypatch, capsys, {})
    assert figures["bypass_forward_v"] < 0


def test_stress_bypass_gate_side_rides_the_rf(tmp_path, monkeypatch, capsys):
    figures = stress_figures(tmp_path, monkeypatch, capsys, {
        "xarx.xg": lambda time, swing: 3.3 + 0.3 * swing,
        "grx": lambda time, swing: np.full(time.size, 3.3),
        "xarx.pgw": lambda time, swing: np.full(time.size, 3.3)})
    assert figures["arx_bypass_forward_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["bypass_forward_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["atx_bypass_forward_v"] < 0


def test_stress_nmos_gate_bypass_below_ground(tmp_path, monkeypatch, capsys):
    figures = stress_figures(tmp_path, monkeypatch, capsys, {"xatx.xg": lambda time, swing: 0.2 + 0.6 * swing})
    assert figures["atx_bypass_forward_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["bypass_forward_v"] == pytest.approx(0.4, abs=2e-3)


def test_stress_gate_bypass_ratio(tmp_path, monkeypatch, capsys):
    figures = stress_figures(tmp_path, monkeypatch, capsys, {"xarx.xg": lambda time, swing: np.full(time.size, 3.3 + 0.2),
                                                              "grx": lambda time, swing: np.full(time.size, 3.3)})
    assert figures["gate_bypass_ratio"] == pytest.approx(3.5 / (3.3 + 0.2), abs=1e-6)


def test_stress_bypass_well_pumped_below_its_bus(tmp_path, monkeypatch, capsys):
    from trswitch.post import stress
    well = next(name for name, _ in stress.bypass_junctions("xash") if "pcw" in name)
    figures = stress_figures(tmp_path, monkeypatch, capsys, {
        well.removeprefix("v(xdut.xcore.").removesuffix(")"): lambda time, swing: np.full(time.size, 3.3 - 0.45)})
    assert figures["ash_bypass_forward_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["bypass_forward_v"] == pytest.approx(0.45, abs=1e-6)


def test_stress_bypass_skips_the_first_cycles(tmp_path, monkeypatch, capsys):
    from trswitch.post import stress
    figures = stress_figures(tmp_path, monkeypatch, capsys, {
        "xatx.pgw": lambda time, swing: np.where(time < stress.START / 2, -5.0, 5.8)})
    assert figures["bypass_forward_v"] < 0
