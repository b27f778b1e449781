import math

import numpy as np
import pytest

from trswitch.measure.error import MeasureError
from trswitch.model import decks, fit
from trswitch.raw import Plot

OMEGA = 2 * math.pi * decks.F0


def chain_of(*matrices):
    result = np.eye(2, dtype=complex)
    for matrix in matrices:
        result = result @ matrix
    return result


def admittance_of(chain):
    (a, b), (c, d) = chain
    return np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])


def arm(series, end_a, end_b, c_a=12e-12, c_b=12e-12):
    blocks = [np.array([[1, 1 / (1j * OMEGA * c)], [0, 1]]) for c in (c_a, c_b)]
    pi = chain_of(np.array([[1, 0], [end_a, 1]]), np.array([[1, 1 / series], [0, 1]]), np.array([[1, 0], [end_b, 1]]))
    return admittance_of(chain_of(blocks[0], pi, blocks[1]))


def test_inner_pi_of_a_known_arm():
    series = 1 / 13.3 + 1j * OMEGA * 60e-15
    end_a = 1e-4 + 1j * OMEGA * 950e-15
    end_b = 1.3e-3 + 1j * OMEGA * 430e-15
    found = fit.elements(arm(series, end_a, end_b), 12e-12, 12e-12)
    assert found["series"][0] == pytest.approx(1 / 13.3, rel=1e-9)
    assert found["series"][1] == pytest.approx(60e-15, rel=1e-6)
    assert found["end_a"][1] == pytest.approx(950e-15, rel=1e-9)
    assert found["end_b"][0] == pytest.approx(1.3e-3, rel=1e-9)
    assert found["end_b"][1] == pytest.approx(430e-15, rel=1e-9)


def test_ends_follow_the_arm_when_it_is_turned_round():
    end_a = 1e-4 + 1j * OMEGA * 950e-15
    end_b = 1.3e-3 + 1j * OMEGA * 430e-15
    turned = fit.elements(arm(1 / 13.3, end_b, end_a), 12e-12, 12e-12)
    assert turned["end_a"][1] == pytest.approx(430e-15, rel=1e-9)
    assert turned["end_b"][1] == pytest.approx(950e-15, rel=1e-9)


def plot_of(y, name="rx_on"):
    """The vectors that the arm deck writes for a two-port y, driven from 50-ohm sources of 1 V."""
    vectors = {}
    for column, drive in enumerate("ab"):
        source = np.zeros(2)
        source[column] = 1
        volts = np.linalg.solve(y + np.eye(2) / 50, source / 50)
        vectors[f"v(s{name}_{drive})"] = np.array([1.0 + 0j])
        for row, end in enumerate("ab"):
            vectors[f"v({name}_{drive}_{end})"] = np.array([volts[row]])
    return Plot("arms", "AC Analysis", "complex", "frequency", vectors)


def test_admittance_from_the_two_excitations():
    y = arm(1 / 13.3, 1e-4 + 1j * OMEGA * 950e-15, 1.3e-3 + 1j * OMEGA * 430e-15)
    assert np.allclose(fit.admittance(plot_of(y), "rx_on"), y, rtol=1e-9)


def test_missing_or_garbled_arm_run():
    y = arm(1 / 13.3, 1e-4j, 1e-4j)
    data = plot_of(y)
    broken = Plot(data.title, data.name, data.flags, data.scale, dict(data.vectors))
    broken.vectors["v(rx_on_a_b)"] = np.array([np.nan])
    with pytest.raises(MeasureError):
        fit.admittance(broken, "rx_on")
    with pytest.raises(KeyError):
        fit.admittance(data, "tx_on")


def test_inductive_block_fails():
    vectors = {"v(rx_a)": np.array([0.5 + 0.1j]), "v(srx_a)": np.array([1.0 + 0j])}
    with pytest.raises(MeasureError):
        fit.block_capacitance(Plot("b", "AC", "complex", "frequency", vectors), "rx", "a")


def test_time_constant_of_a_known_pole():
    frequency = np.logspace(3, 10, 281)
    tau = 100e-9
    found = fit.time_constant(frequency, 1 / (1 + 2j * np.pi * frequency * tau))
    assert found == pytest.approx(tau, rel=0.01)
    with pytest.raises(MeasureError):
        fit.time_constant(frequency, np.ones(frequency.size))


def arm_run(ds, sb, centre=decks.F0, offset=1.65, step=5e-12):
    """Node voltages at the tx arm's ends with a channel voltage ds and a potential sb a tone, on a bias."""
    time = np.arange(0, decks.WINDOW + 5e-9, step)
    f1, f2 = decks.tones(centre)
    wave = np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time)
    return {"time": time, "a": offset + (sb + ds / 2) * wave, "b": offset + (sb - ds / 2) * wave, "centre": centre}


def transfer_of(a, b):
    return Plot("transfer", "AC Analysis", "complex", "frequency",
                {"v(ndut#tx_a)": np.array([a, 0, a], complex), "v(ndut#tx_b)": np.array([b, 0, b], complex)})


def test_term_columns_of_known_voltages():
    ds, sb = 0.2, 0.5
    found = fit.columns(arm_run(ds, sb), transfer_of(2.0, 0.5))
    # products at 2 f1 - f2 and 2 f2 - f1 of (cos + cos)^3 and ^5 are 3/4 and 25/8, through a transfer of 1.5
    expected = 1.5 * np.array([0.75 * ds ** 3, 0.75 * sb ** 2 * ds, 25 / 8 * sb ** 4 * ds])
    assert found.shape == (2, 3)
    for row in found:
        np.testing.assert_allclose(row, expected, rtol=1e-4, atol=1e-9 * expected.max())


def test_term_columns_follow_the_arm_ends():
    ahead = fit.columns(arm_run(0.2, 0.5), transfer_of(2.0, 0.5))
    turned = fit.columns(arm_run(-0.2, 0.5), transfer_of(2.0, 0.5))
    np.testing.assert_allclose(turned, -ahead, rtol=1e-9)
    across = fit.columns(arm_run(0.2, 0.5), transfer_of(0.5, 2.0))
    np.testing.assert_allclose(across, -ahead, rtol=1e-9)


def test_term_columns_need_the_three_transfer_points():
    run = arm_run(0.2, 0.5)
    short = Plot("transfer", "AC Analysis", "complex", "frequency",
                 {"v(ndut#tx_a)": np.array([1, 1], complex), "v(ndut#tx_b)": np.array([0, 0], complex)})
    with pytest.raises(MeasureError):
        fit.columns(run, short)
    with pytest.raises(MeasureError):
        fit.columns(run, transfer_of(np.nan, 0.5))
    with pytest.raises(KeyError):
        fit.columns(run, Plot("transfer", "AC Analysis", "complex", "frequency", {}))


def known_fit():
    generator = np.random.default_rng(3)
    columns = {key: generator.normal(size=(2, 3)) + 1j * generator.normal(size=(2, 3)) for key in decks.FIT_RUNS}
    truth = np.array([0.0137, 0.0060, 0.0010])
    measured = {key: value @ truth for key, value in columns.items()}
    return columns, measured, truth


def test_start_recovers_known_terms():
    columns, measured, truth = known_fit()
    found = fit.start(columns, measured)
    np.testing.assert_allclose([found[term] for term in fit.TERMS], truth, rtol=1e-9)


def test_corrections_reach_known_terms_from_a_poor_start():
    columns, measured, truth = known_fit()
    terms = dict(zip(fit.TERMS, (0.03, 0.001, 0.0)))
    for _ in range(8):
        model = {key: value @ np.array([terms[term] for term in fit.TERMS]) for key, value in columns.items()}
        terms = fit.corrected(terms, columns, measured, model)
    np.testing.assert_allclose([terms[term] for term in fit.TERMS], truth, rtol=1e-6)


def test_a_matched_model_is_left_alone():
    columns, measured, truth = known_fit()
    terms = dict(zip(fit.TERMS, truth))
    found = fit.corrected(terms, columns, measured, measured)
    np.testing.assert_allclose([found[term] for term in fit.TERMS], truth, rtol=1e-9)


def test_third_order_terms_stay_non_negative():
    columns, measured, _ = known_fit()
    expanding = {key: value @ np.array([0.0137, -0.02, 0.0]) for key, value in columns.items()}
    found = fit.start(columns, expanding)
    assert found["k_ds3"] >= 0 and found["k_sb3"] >= 0


def test_fifth_order_term_keeps_its_sign():
    columns, _, _ = known_fit()
    truth = np.array([0.007, 0.0092, -0.0021])
    found = fit.start(columns, {key: value @ truth for key, value in columns.items()})
    np.testing.assert_allclose([found[term] for term in fit.TERMS], truth, rtol=1e-9)


def test_misfit_in_both_orders():
    measured = {key: np.array([1.0, 2.0]) for key in decks.FIT_RUNS}
    low = {**measured, decks.FIT_RUNS[0]: np.array([0.5, 2.0])}
    high = {**measured, decks.FIT_RUNS[0]: np.array([2.0, 2.0])}
    assert fit.misfit(measured, low) == pytest.approx(math.log(2) ** 2)
    assert fit.misfit(measured, high) == pytest.approx(math.log(2) ** 2)
    assert fit.misfit(measured, measured) == 0
    with pytest.raises(MeasureError):
        fit.misfit(measured, {key: value for key, value in low.items() if key != decks.FIT_RUNS[1]})
    with pytest.raises(MeasureError):
        fit.misfit(measured, {**measured, decks.FIT_RUNS[2]: np.array([0.0, 1.0])})


def test_missing_or_garbled_fit_runs():
    columns, measured, truth = known_fit()
    key = decks.FIT_RUNS[0]
    with pytest.raises(MeasureError):
        fit.start(columns, {k: v for k, v in measured.items() if k != key})
    with pytest.raises(MeasureError):
        fit.start(columns, {**measured, key: np.array([np.nan, 1.0])})
    with pytest.raises(MeasureError):
        fit.corrected(dict(zip(fit.TERMS, truth)), columns, measured, {**measured, key: np.zeros(2)})


@pytest.mark.parametrize("order", [1, -1])
def test_iip3_error_takes_the_largest_difference(order):
    centres = list(decks.CENTRES)[::order]
    transistor = dict(zip(decks.CENTRES, (31.9, 30.1, 32.9)))
    model = dict(zip(decks.CENTRES, (31.5, 30.3, 33.6)))
    error, centre = fit.iip3_error({c: model[c] for c in centres}, {c: transistor[c] for c in centres})
    assert error == pytest.approx(0.7) and centre == 5e9
    error, centre = fit.iip3_error({c: transistor[c] for c in centres}, {c: model[c] for c in centres})
    assert error == pytest.approx(0.7) and centre == 5e9


def test_iip3_error_needs_every_centre():
    transistor = dict(zip(decks.CENTRES, (31.9, 30.1, 32.9)))
    with pytest.raises(MeasureError):
        fit.iip3_error({1e9: 31.9, decks.F0: 30.1}, transistor)
    with pytest.raises(MeasureError):
        fit.iip3_error({**transistor, 5e9: float("nan")}, transistor)
    with pytest.raises(MeasureError):
        fit.iip3_error({}, {})


def test_two_tone_decks_follow_the_centre():
    slow = decks.two_tone_core("header.spice", "cells.spice", 6, "run.raw", centre=1e9)
    high = decks.two_tone_core("header.spice", "cells.spice", 6, "run.raw", centre=5e9)
    middle = decks.two_tone_core("header.spice", "cells.spice", 10, "run.raw")
    assert "tran 2.5e-11 1.9e-07 0 2.5e-11" in slow and "sin(2*pi*9.75e+08*time)" in slow
    assert "tran 5e-12 1.9e-07 0 5e-12" in high and "sin(2*pi*5.025e+09*time)" in high
    assert "tran 1e-11 1.9e-07 0 1e-11" in middle and "sin(2*pi*2.375e+09*time)" in middle
    for deck in (slow, high, middle):
        assert ".save v(ant) v(xatx.n0) v(xatx.n3)" in deck and ".option klu" in deck
    model = decks.model_two_tone("header.spice", "card.model", 6, 5e9, "model.raw")
    assert "tran 5e-12 7e-08 0 5e-12" in model


def test_transfer_deck_reads_both_products():
    deck = decks.model_transfer("header.spice", "card.model", [1e9, decks.F0])
    assert "ac lin 3 9.25e+08 1.075e+09" in deck and "ac lin 3 2.325e+09 2.475e+09" in deck
    assert f"write {decks.transfer_raw(1e9)} {decks.TRANSFER}" in deck
    assert "iant 0 ant dc 0 ac 1" in deck
