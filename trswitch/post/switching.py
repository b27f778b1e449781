import numpy as np

from ..measure import settling, tones
from ..measure.error import MeasureError
from . import F0, edges, plot, view_corner

# the rf path settles to 0.01 dB within 1 ns of a burst's start
SETTLE = 1.2e-9

# the last two tail samples may differ by no more than this, or the steady value is not steady
DRIFT_DB = 0.25


def crossing(time, mode, vddl):
    """Times where mode crosses half of vddl, interpolated."""
    level = np.asarray(mode) - np.asarray(vddl) / 2
    change = np.flatnonzero(np.sign(level[1:]) != np.sign(level[:-1]))
    return [float(time[i] - level[i] * (time[i + 1] - time[i]) / (level[i + 1] - level[i])) for i in change]


def samples(time, gate, output, start, stop):
    """Envelope in dB per cycle over the continuous part, and one mean per burst after it."""
    rising, falling = edges(time, gate)
    spans = [(on, off) for on, off in zip(rising, falling) if on >= start and off <= stop]
    if len(spans) < 3:
        raise MeasureError(f"{len(spans)} tone windows between {start:.4g} s and {stop:.4g} s")
    first, *bursts = spans

    keep = (time >= first[0] + SETTLE) & (time <= first[1])
    centres, levels = tones.envelope_db(time[keep], output[keep], F0)
    times, values = list(centres), list(levels)
    for on, off in bursts:
        keep = (time >= on + SETTLE) & (time <= off)
        centres, levels = tones.envelope_db(time[keep], output[keep], F0)
        times.append(float(np.mean(centres)))
        values.append(float(np.mean(levels)))
    return np.array(times), np.array(values)


def direction(time, gate, output, edge, stop):
    times, values = samples(time, gate, output, edge - 10e-9, stop)
    steady = values[-1]
    drift = abs(values[-1] - values[-2])
    if drift > DRIFT_DB:
        raise MeasureError(f"the tail after {edge:.4g} s still moves {drift:.3f} dB between its last two samples")
    return settling.settling_time(times, values, edge, steady), steady, drift


def held_changes(data):
    """The two judged changes of a switching run, each after a hold past the kick timer: name, edge, end of
    its segment, tone gate and output. The first change only sets up the hold."""
    time = data["time"]
    marks = crossing(time, data["v(mode)"], data["v(vddl)"])
    if len(marks) != 3:
        raise MeasureError(f"expected three mode edges, found {len(marks)}")
    _, to_rx, to_tx = marks
    return [("txrx_held", to_rx, to_tx, "v(gate_ant)", "v(rx)"),
            ("rxtx_held", to_tx, float(time[-1]), "v(gate_tx)", "v(ant)")]


def main():
    data = plot("switching.raw")
    view_corner(data)
    time = data["time"]
    changes = held_changes(data)

    # the held changes must come after the kick timer has run out
    vddl = float(np.max(data["v(vddl)"]))
    kick = data["v(xdut.kick)"]
    for name, edge, *_ in changes:
        level = float(np.interp(edge, time, kick))
        print(f"{name}_kick_v = {level:.4f}")
        if level > vddl / 2:
            raise MeasureError(f"kick is still high at the {name} edge ({level:.3f} V), so the hold is too short")

    results = {}
    for name, edge, stop, gate, output in changes:
        results[name] = direction(time, data[gate], data[output], edge, stop)
        print(f"{name}_ns = {results[name][0] * 1e9:.3f}")
    print(f"settle_ns = {max(result[0] for result in results.values()) * 1e9:.3f}")
    print(f"tx_steady_dbv = {results['rxtx_held'][1]:.4f}")
    print(f"rx_steady_dbv = {results['txrx_held'][1]:.4f}")
    print(f"tail_drift_db = {max(result[2] for result in results.values()):.4f}")
