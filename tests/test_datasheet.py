import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from trswitch import datasheet, raw
from test_sparams_deck import run_stub, stub_voltages

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def config():
    return datasheet.configuration()


@pytest.mark.parametrize("name", ["values_ascending.csv", "values_descending.csv"])
def test_worst_by_sense_in_both_orders(config, name):
    values = datasheet.read_values(CASES / name, config)

    loss = datasheet.worst(config.row("tx_insertion_loss"), values["tx_insertion_loss"])
    assert (loss.value, loss.corner, loss.speed) == (4.0, "slow_hot", "0")
    isolation = datasheet.worst(config.row("tx_isolation"), values["tx_isolation"])
    assert (isolation.value, isolation.corner, isolation.speed) == (20.0, "slow_cold", "0")

    line = datasheet.summary(config.row("tx_isolation"), values["tx_isolation"], {}, config)
    assert (line["typical"], line["worst"], line["where"], line["status"]) == ("30.0 dB", "20.0 dB", "slow_cold, normal", "unmet")
    line = datasheet.summary(config.row("tx_insertion_loss"), values["tx_insertion_loss"], {"tx_insertion_loss": "why"}, config)
    assert (line["worst"], line["where"], line["reason"]) == ("4.00 dB", "slow_hot, normal", "why")
    assert line["best"].startswith("2.00 dB at typical")


@pytest.mark.parametrize("name", ["values_not_a_number.csv", "values_short_line.csv", "values_no_header.csv",
                                  "values_unknown_corner.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(config, name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name, config)


def test_empty_values_fail(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path, config)


def test_row_without_figures_is_not_run(config):
    values = datasheet.read_values(CASES / "values_ascending.csv", config)
    pending = {"rx_noise_figure": "no bench yet"}
    line = datasheet.summary(config.row("rx_noise_figure"), values.get("rx_noise_figure", []), pending, config)
    assert line["typical"] == line["worst"] == line["status"] == "not run"
    assert line["reason"] == "no bench yet"
    assert not any(character.isdigit() for character in line["typical"] + line["worst"] + line["where"])


def test_model_tables(tmp_path):
    columns = datasheet.MODEL_TABLES["fit"]
    table = datasheet.read_table(CASES / "fit.csv", columns)
    assert [entry["nf_error_db"] for entry in table] == [0.05, 0.12]
    assert datasheet.read_table(tmp_path / "fit.csv", columns) is None
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(CASES / "fit_garbled.csv", columns)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(CASES / "fit.csv", datasheet.MODEL_TABLES["two_tone"])


def test_compression_p1db_in_model_section():
    compression = datasheet.read_table(CASES / "compression.csv", datasheet.MODEL_TABLES["compression"])
    text = "\n".join(datasheet.model_section(None, compression, None, {"model_nf_agreement": "later"}))
    assert "| typical | normal | 16.67 dBm |" in text
    assert "not been run" in text


def test_model_p1db_set_beside_bench():
    compression = datasheet.read_table(CASES / "compression.csv", datasheet.MODEL_TABLES["compression"])
    bench = [datasheet.Figure("typical", 15.5, "typical speed=0", "0"),
             datasheet.Figure("typical", 12.0, "typical speed=1", "1"),
             datasheet.Figure("slow_hot", 12.0, "slow_hot speed=0", "0")]
    text = "\n".join(datasheet.model_section(None, compression, None, {}, bench_p1db=bench))
    assert "above the Performance table's by up to 1.2 dB (typical, 16.67 against 15.50 dBm" in text
    text = "\n".join(datasheet.model_section(None, compression, None, {}, bench_p1db=[]))
    assert "no P1dB figure" in text


def test_gate_stress_device(config, tmp_path):
    folder = tmp_path / "spec" / "stress" / "slow_hot_speed_1"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "post_stress.log", folder / "post.log")
    values = {"stress_gate": [datasheet.Figure("slow_hot", 1.1429, "slow_hot speed=1", "1"),
                              datasheet.Figure("typical", 0.98, "typical speed=0", "0")]}
    gate = datasheet.gate_stress(config, values, tmp_path)
    assert (gate["arm"], gate["index"], gate["gate"], gate["vds"], gate["vdd"]) == ("atx", 1, 4.8, 1.2, 3.0)


def test_touchstone_round_trip(tmp_path):
    generator = np.random.default_rng(7)
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 6e9, 11), unit="hz")
    s = (generator.uniform(-0.6, 0.6, (11, 3, 3)) + 1j * generator.uniform(-0.6, 0.6, (11, 3, 3)))
    written = skrf.Network(frequency=frequency, s=s, z0=50, name="known")
    path = datasheet.write_touchstone(written, tmp_path, "known")
    assert path.name == "known.s3p"
    read = skrf.Network(str(path))
    assert read.nports == 3
    np.testing.assert_allclose(read.f, written.f)
    np.testing.assert_allclose(read.s, s, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(read.z0, 50)


def test_sweep_deck_reads_the_stub(tmp_path):
    run_stub(tmp_path, datasheet.DECK, [f"build/merged/trsw_arm_{arm}.spice" for arm in ("tx", "rx", "sh")])

    states = datasheet.networks(raw.read(tmp_path / "sweep.raw"))
    assert set(states) == set(datasheet.STATES)
    expected = np.empty((3, 3), complex)
    for column, port in enumerate(datasheet.PORTS):
        voltages = stub_voltages(port)
        expected[:, column] = [voltages[name] - (name == port) for name in datasheet.PORTS]
    for state, net in states.items():
        assert net.f[0] == pytest.approx(1e9) and net.f[-1] == pytest.approx(6e9)
        measured = datasheet.at(net.s, datasheet.FREQUENCY, net.f)
        np.testing.assert_allclose(measured, expected, atol=1e-4, err_msg=state)


def test_sweep_plot_count_is_checked():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.networks([])


def arms_table(tmp_path, errors):
    path = tmp_path / "two_tone_arms.csv"
    rows = [f"typical,{centre:g},{30 + index:g},{30 + index + error:g},{error:g}"
            for index, (centre, error) in enumerate(zip((1, 2.4, 5), errors))]
    path.write_text("\n".join([",".join(datasheet.MODEL_TABLES["two_tone_arms"]), *rows]) + "\n")
    return datasheet.read_table(path, datasheet.MODEL_TABLES["two_tone_arms"])


@pytest.mark.parametrize("errors", [(0.2, -1.4, 0.6), (0.6, 0.2, -1.4)])
def test_arms_points_beyond_the_row_mark_the_curve_as_the_model(tmp_path, errors):
    two_tone = [{"corner": "typical", "frequency_ghz": 1.0, "iip3_dbm": 31.0}]
    text = "\n".join(datasheet.model_section(None, None, two_tone, {}, arms_table(tmp_path, errors), 1.0))
    assert "The curve is the model's, not the switch's" in text
    worst = 2.4 if errors[1] == -1.4 else 5
    assert f"up to 1.40 dB (at typical, {worst:g} GHz)" in text
    assert "| typical | 1 GHz | 30.0 dBm |" in text


def test_arms_points_within_the_row_are_still_shown(tmp_path):
    two_tone = [{"corner": "typical", "frequency_ghz": 1.0, "iip3_dbm": 31.0}]
    text = "\n".join(datasheet.model_section(None, None, two_tone, {}, arms_table(tmp_path, (0.2, -0.3, 0.34)), 1.0))
    assert "within 0.34 dB of the arms'" in text and "typical, 5 GHz" in text
    assert "| typical | 5 GHz | 32.0 dBm | 32.3 dBm | +0.34 dB |" in text
    assert "not the switch's" not in text


def test_missing_arms_points_say_the_curve_is_unchecked(tmp_path):
    two_tone = [{"corner": "typical", "frequency_ghz": 1.0, "iip3_dbm": 31.0}]
    text = "\n".join(datasheet.model_section(None, None, two_tone, {}, None, 1.0))
    assert "not checked against the switch" in text
    assert datasheet.read_table(tmp_path / "two_tone_arms.csv", datasheet.MODEL_TABLES["two_tone_arms"]) is None
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(",".join(datasheet.MODEL_TABLES["two_tone_arms"]) + "\ntypical,1,31.9,x,0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(garbled, datasheet.MODEL_TABLES["two_tone_arms"])
