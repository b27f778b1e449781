import numpy as np

from ..measure import tones
from ..measure.error import MeasureError
from . import F0, plot
from .switching import crossing

ARMS = ("xatx", "xarx", "xash")

# gate and channel bus of each arm in trsw_core
BUSES = {"xatx": ("gtx", "ctx"), "xarx": ("grx", "crx"), "xash": ("gsh", "csh")}

# the first cycles after the tone starts are not judged
START = 2e-9

# a device with less rf across it holds only the specified bias, so its gate is not judged
RF_FLOOR = 0.1


def device_stress(data, arm, index, keep):
    """Peak |VDS| and the larger of peak |VGS| and |VGD| of one stacked device."""
    lower = data[f"v(xdut.xcore.{arm}.n{index - 1})"][keep]
    upper = data[f"v(xdut.xcore.{arm}.n{index})"][keep]
    gate = data[f"v(xdut.xcore.{arm}.g{index})"][keep]
    vds = float(np.max(np.abs(upper - lower)))
    vg = float(max(np.max(np.abs(gate - lower)), np.max(np.abs(gate - upper))))
    return vds, vg


def bypass_junctions(arm):
    """Each bypass pmos of one arm as its n-well and the two p+ nodes that face it, by vector name."""
    local = f"v(xdut.xcore.{arm}.{{}})".format
    gate_bus, channel_bus = (f"v(xdut.xcore.{bus})" for bus in BUSES[arm])
    yield local("pgw"), (local("xg"), gate_bus)
    for index in range(4):
        yield local(f"pcw{index}"), (local(f"n{index}"), channel_bus)


def bypass_forward(data, arm, keep):
    """Largest forward bias of any bypass junction of one arm: p side above its n-well, or the substrate
    above an n+ node of the nmos gate bypass."""
    forward = -np.inf
    for well, sides in bypass_junctions(arm):
        for side in sides:
            forward = max(forward, float(np.max(data[side][keep] - data[well][keep])))
    for side in (f"v(xdut.xcore.{arm}.xg)", f"v(xdut.xcore.{BUSES[arm][0]})"):
        forward = max(forward, float(np.max(-data[side][keep])))
    return forward


def gate_bypass_ratio(data, arm, vdd, keep):
    """The stress_gate rule on the two gate bypasses of one arm, printed only: the largest gate-to-drain or
    gate-to-source voltage over vdd plus the device's own peak drain-to-source voltage."""
    local = f"v(xdut.xcore.{arm}.{{}})".format
    drain, source = data[local("xg")][keep], data[f"v(xdut.xcore.{BUSES[arm][0]})"][keep]
    vds = float(np.max(np.abs(drain - source)))
    ratios = []
    for gate in ("pgg", "ngg"):
        vg = data[local(gate)][keep]
        ratios.append(float(max(np.max(np.abs(vg - drain)), np.max(np.abs(vg - source)))) / (vdd + vds))
    return max(ratios)


def peak_dbm(time, values):
    """Largest power of one whole cycle of the tone into 50 ohm, in dBm."""
    _, amplitudes = tones.tone(time, values, F0)
    return 10 * np.log10(np.max(np.abs(amplitudes)) ** 2 / 100 / 1e-3)


def main():
    data = plot("stress.raw")
    time = data["time"]
    marks = crossing(time, data["v(mode)"], data["v(vddl)"])
    if len(marks) not in (1, 3):
        raise MeasureError(f"expected one mode edge, or three with the rx pulse, found {len(marks)}")
    keep = time >= START
    if not np.any(time[keep] > marks[0]):
        raise MeasureError("no samples after the mode edge")
    vdd = float(np.max(data["v(vdd)"]))

    vds_max, lowest = 0.0, np.inf
    ratios = []
    for arm in ARMS:
        for index in (1, 2, 3):
            vds, vg = device_stress(data, arm, index, keep)
            print(f"{arm[1:]}_m{index}_vds_v = {vds:.4f}")
            print(f"{arm[1:]}_m{index}_vg_v = {vg:.4f}")
            vds_max = max(vds_max, vds)
            if vds >= RF_FLOOR:
                ratios.append(vg / (vdd + vds))
        for index in range(4):
            lowest = min(lowest, float(np.min(data[f"v(xdut.xcore.{arm}.n{index})"][keep])))
    if not ratios:
        raise MeasureError(f"no arm device carries {RF_FLOOR} V of rf")
    print(f"vds_max_v = {vds_max:.4f}")
    print(f"gate_ratio = {max(ratios):.4f}")
    print(f"min_node_v = {lowest:.4f}")

    forward = []
    for arm in ARMS:
        forward.append(bypass_forward(data, arm, keep))
        print(f"{arm[1:]}_bypass_forward_v = {forward[-1]:.4f}")
    print(f"bypass_forward_v = {max(forward):.4f}")
    print(f"gate_bypass_ratio = {max(gate_bypass_ratio(data, arm, vdd, keep) for arm in ARMS):.4f}")

    # power available from the tx source against the largest cycle at the rx port
    available = peak_dbm(time[keep], data["v(tx_source)"][keep]) - 10 * np.log10(4)
    received = peak_dbm(time[keep], data["v(rx)"][keep])
    print(f"tx_available_dbm = {available:.3f}")
    print(f"rx_peak_dbm = {received:.3f}")
    print(f"change_iso_db = {available - received:.3f}")
    if len(marks) == 3:
        single = keep & (time < marks[1])
        pulse = keep & (time >= marks[1])
        print(f"single_change_iso_db = {available - peak_dbm(time[single], data['v(rx)'][single]):.3f}")
        print(f"pulse_iso_db = {available - peak_dbm(time[pulse], data['v(rx)'][pulse]):.3f}")
