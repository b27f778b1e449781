import math

import numpy as np
import pytest

from trswitch import breakdown

Z0 = 50.0


def s_matrix(elements):
    """Two-port S-matrix of a chain of ('series', ohm) and ('shunt', ohm) resistors."""
    matrix = np.eye(2)
    for kind, value in elements:
        step = [[1, value], [0, 1]] if kind == "series" else [[1, 0], [1 / value, 1]]
        matrix = matrix @ np.array(step, dtype=float)
    (a, b), (c, d) = matrix
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([[a + b / Z0 - c * Z0 - d, 2 * (a * d - b * c)],
                     [2, -a + b / Z0 - c * Z0 + d]]) / denominator


# mismatch and available gain
def test_mismatch_of_half_reflection():
    assert breakdown.mismatch_db(0.5) == pytest.approx(-10 * math.log10(0.75), abs=1e-9)
    assert breakdown.mismatch_db(0.0) == 0.0


def test_total_reflection_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.mismatch_db(1.0)


def test_matched_pad_is_all_dissipation():
    s = np.array([[0, 0.5], [0.5, 0]])
    path = breakdown.path(s, 0, 1, 16.85)
    assert path["transducer"] == pytest.approx(6.0206, abs=1e-3)
    assert path["source"] == path["load"] == 0
    assert path["available"] == pytest.approx(6.0206, abs=1e-3)
    assert path["figure"] == pytest.approx(6.0206, abs=1e-3)


def test_available_gain_in_both_directions():
    # series 50 ohm then 100 ohm to ground: the available gain is 1/4 forward and 4/15 back
    s = s_matrix([("series", 50.0), ("shunt", 100.0)])
    forward = breakdown.path(s, 0, 1, 16.85)
    backward = breakdown.path(s, 1, 0, 16.85)
    assert forward["available"] == pytest.approx(10 * math.log10(4), abs=1e-6)
    assert backward["available"] == pytest.approx(10 * math.log10(15 / 4), abs=1e-6)
    assert forward["transducer"] == pytest.approx(backward["transducer"], abs=1e-9)


def test_hot_network_has_more_noise_than_loss():
    s = np.array([[0, 0.5], [0.5, 0]])
    path = breakdown.path(s, 0, 1, 84.85)
    assert path["figure"] == pytest.approx(10 * math.log10(1 + 3 * 358 / 290), abs=1e-3)


# netlist copies
def test_copy_renames_arms(tmp_path):
    breakdown.Netlist().write(tmp_path)
    core = (tmp_path / "spice" / "trsw_core.sp").read_text()
    for cell in breakdown.ARMS.values():
        assert f"{cell}_copy" in core
        assert f".subckt {cell}_copy " in (tmp_path / "spice" / f"{cell}.sp").read_text()


def test_edit_of_a_missing_line_fails():
    netlist = breakdown.Netlist()
    netlist.arms["tx"] = "\n".join(line for line in netlist.arms["tx"].splitlines() if not line.startswith("xm2"))
    with pytest.raises(breakdown.BreakdownError):
        netlist.edited([breakdown.short_channel("tx")])


def test_block_size():
    assert breakdown.cmim_side_um(10e-12) == pytest.approx(81.6, abs=0.1)
    assert breakdown.cmim_side_um(12e-12) == pytest.approx(89.4, abs=0.1)
