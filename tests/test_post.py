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


def function_raw(tmp_path, tx_gain, rx_gain):
    """tx slot from 20 to 40 ns, tones of 0.6 V emf, the load at the given share of emf / 2."""
    time = np.arange(0, 60e-9, 1 / F0 / 64)
    gate = ((time >= 20e-9) & (time < 40e-9)).astype(float)
    tone = 0.6 * np.sin(2 * np.pi * F0 * time)
    columns = {"v(ant)": np.where(gate > 0, tone * tx_gain / 2, 0.0),
               "v(rx)": np.where(gate > 0, 0.0, tone * rx_gain / 2),
               "v(gate_tx)": gate, "v(tx_source)": tone * gate, "v(ant_source)": tone * (1 - gate)}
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


def test_function_without_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="function.raw"):
        function.main()


@pytest.mark.parametrize("bench", ["function", "switching", "p1db", "division", "startup"])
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


def test_power_step_ends():
    from trswitch.post import p1db
    time = np.arange(8.0)
    ends = p1db.step_ends(time, np.array([0, 0, 1, 1, 2, 2, 3, 3.0]))
    assert ends == [1.0, 3.0, 5.0, 7.0]
    with pytest.raises(MeasureError, match="never starts"):
        p1db.step_ends(time, np.array([0, 0, 1, 1, 2, 2, 2, 2.0]))
