import numpy as np
import pytest

from trswitch import measure

F0 = 2.4e9


def stack_nodes(shares, seed):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.sort(rng.uniform(0, 12 / F0, 700)), [12 / F0]))
    swing = 2.0 * np.sin(2 * np.pi * F0 * time) + 0.3 * np.sin(4 * np.pi * F0 * time + 1.0)
    fractions = np.concatenate(([0.0], np.cumsum(shares)))
    nodes = [1.65 + 0.2 * index + fraction * swing for index, fraction in enumerate(fractions)]

    # a start-up kick on the middle device that the last cycles must not see
    kick = np.where(time < 3 / F0, 1.5 * np.sin(2 * np.pi * F0 * time), 0.0)
    nodes[2] = nodes[2] + kick
    return time, nodes


@pytest.mark.parametrize("shares", [(0.5, 0.3, 0.2), (0.2, 0.3, 0.5)])
def test_worst_share_in_both_orders(shares):
    time, nodes = stack_nodes(shares, seed=11)
    assert measure.worst_share(time, nodes, F0, cycles=4) == pytest.approx(0.5, abs=1e-3)
    assert measure.stack_shares(time, nodes, F0, cycles=4) == pytest.approx(shares, abs=1e-3)


def test_start_up_is_outside_the_window():
    time, nodes = stack_nodes((1 / 3, 1 / 3, 1 / 3), seed=12)
    assert measure.worst_share(time, nodes, F0, cycles=9) == pytest.approx(1 / 3, abs=1e-3)
    assert measure.worst_share(time, nodes, F0, cycles=12) > 0.5


def test_flat_stack():
    time = np.linspace(0, 4 / F0, 400)
    with pytest.raises(measure.MeasureError, match="no voltage across"):
        measure.worst_share(time, [np.full(400, 1.0)] * 4, F0)
    with pytest.raises(measure.MeasureError, match="at least three nodes"):
        measure.worst_share(time, [time, time], F0)
