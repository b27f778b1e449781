import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trswitch import measure, raw

CASES = Path(__file__).parent / "cases"
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def simulate(deck, folder):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([program, "-b", deck], cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FAILED.search(log), log
    return folder


def pad_network(path, order=(1, 2)):
    plots = raw.read(path)
    assert [plot.name for plot in plots] == ["AC Analysis", "AC Analysis"]
    excitations = [plots[port - 1] for port in order]
    voltages = [[plot[f"v(p{port})"] for port in order] for plot in excitations]
    currents = [[plot[f"i(va{port})"] for port in order] for plot in excitations]
    return measure.network(plots[0]["frequency"], voltages, currents)


# pad decks
@pytest.mark.parametrize("deck, loss", [("pad_pi.cir", 6.02), ("pad_tee.cir", 10.0)])
def test_pad_loss_in_both_port_orders(tmp_path, deck, loss):
    folder = simulate(deck, tmp_path)
    forward = pad_network(folder / "pad.raw")
    swapped = pad_network(folder / "pad.raw", order=(2, 1))
    for network in (forward, swapped):
        assert network.f.tolist() == pytest.approx([2.3e9, 2.4e9, 2.5e9])
        assert measure.insertion_loss_db(network, 2, 1) == pytest.approx(np.full(3, loss), abs=0.01)
        assert measure.insertion_loss_db(network, 1, 2) == pytest.approx(np.full(3, loss), abs=0.01)
        assert measure.insertion_loss_db(network, 2, 1, frequency=2.4e9) == pytest.approx(loss, abs=0.01)
        for port in (1, 2):
            assert np.all(measure.return_loss_db(network, port) > 60)
    assert np.allclose(swapped.s[:, 1, 0], forward.s[:, 0, 1])


# noise decks
@pytest.mark.parametrize("deck, loss, temp_c", [("noise_290k.cir", 6.02, 16.85), ("noise_358k.cir", 10.0, 84.85)])
def test_attenuator_noise_figure(tmp_path, deck, loss, temp_c):
    folder = simulate(deck, tmp_path)
    plot = raw.select(raw.read(folder / "noise.raw"), "noise spectral density")
    figure = measure.noise_figure_db(measure.input_noise_v2(plot), 50.0, temp_c)
    ratio = 10 ** (loss / 10)
    expected = 10 * np.log10(1 + (ratio - 1) * (temp_c + 273.15) / 290)
    assert figure == pytest.approx([expected], abs=1e-4)
    if temp_c < 20:
        assert figure == pytest.approx([loss], abs=1e-4)
    else:
        assert abs(figure[0] - loss) > 0.5


# raw formats
@pytest.fixture(scope="module")
def formats(tmp_path_factory):
    return simulate("formats.cir", tmp_path_factory.mktemp("formats"))


@pytest.mark.parametrize("analysis, name, flags, scale", [("ac", "AC Analysis", "complex", "frequency"),
                                                          ("tran", "Transient Analysis", "real", "time")])
def test_binary_and_ascii_agree(formats, analysis, name, flags, scale):
    binary, = raw.read(formats / f"{analysis}_binary.raw")
    text, = raw.read(formats / f"{analysis}_ascii.raw")
    for plot in (binary, text):
        assert plot.title == "rc low-pass written in every raw format"
        assert (plot.name, plot.flags, plot.scale) == (name, flags, scale)
        assert list(plot.vectors) == [scale, "v(in)", "v(out)", "i(vin)"]
        assert plot.vectors[scale].dtype == float
        assert np.iscomplexobj(plot["v(out)"]) == (flags == "complex")
    for key, values in binary.vectors.items():
        assert text[key] == pytest.approx(values, rel=1e-14, abs=1e-300)


def test_ac_values(formats):
    plot, = raw.read(formats / "ac_binary.raw")
    frequency = plot["frequency"]
    assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * 50 * 1e-12)
    assert plot["v(out)"] == pytest.approx(expected, rel=1e-9)
    assert plot["i(vin)"] == pytest.approx(-(1 - expected) / 50, rel=1e-9)


def test_appended_plots(formats):
    plots = raw.read(formats / "both.raw")
    assert [(plot.name, plot.flags) for plot in plots] == [("AC Analysis", "complex"), ("Transient Analysis", "real")]
    assert raw.select(plots, "transient").scale == "time"
    tran, = raw.read(formats / "tran_binary.raw")
    assert np.array_equal(plots[1]["v(out)"], tran["v(out)"])


# damaged files
def damaged(source, target, change):
    data = bytearray(source.read_bytes())
    target.write_bytes(change(data))
    return target


def replace(old, new):
    def change(data):
        assert old in data
        return bytes(data).replace(old, new, 1)
    return change


DAMAGE = {
    "garbled header": ("tran_binary.raw", replace(b"No. Variables: 4", b"No.\x07\x13\xfeVar"), "garbled header"),
    "garbled variable": ("ac_binary.raw", replace(b"\t2\tv(out)", b"\t7\tv(out)"), "variable 2 is garbled"),
    "more variables declared": ("ac_binary.raw", replace(b"No. Variables: 4", b"No. Variables: 5"),
                                "variable 4 is garbled or missing"),
    "fewer variables declared": ("tran_ascii.raw", replace(b"No. Variables: 4", b"No. Variables: 3"),
                                 "expected 'Binary:' or 'Values:'"),
    "more points declared": ("tran_binary.raw", lambda data: re.sub(
        rb"No. Points: (\d+)", lambda found: b"No. Points: %d" % (int(found[1]) + 1), bytes(data)), "truncated"),
    "fewer points declared": ("ac_ascii.raw", replace(b"No. Points: 11", b"No. Points: 10"), "more data than"),
    "truncated binary": ("tran_binary.raw", lambda data: bytes(data[:-100]), "truncated binary"),
    "truncated ascii": ("ac_ascii.raw", lambda data: bytes(data[:len(data) * 2 // 3]), "truncated ASCII"),
    "truncated header": ("ac_binary.raw", lambda data: bytes(data[:data.index(b"Variables:\n") + 20]),
                         "header ends"),
    "truncated appended plot": ("both.raw", lambda data: bytes(data[:-8]), "plot 2: truncated binary"),
    "non-numeric ascii": ("tran_ascii.raw", lambda data: re.sub(rb"\t(-?\d\.\d+e[-+]\d+)\n", b"\t1.0e-0x\n",
                                                                 bytes(data), count=1), "is not a number"),
    "half a complex value": ("ac_ascii.raw", lambda data: re.sub(rb",-?\d\.\d+e[-+]\d+\n", b"\n",
                                                                  bytes(data), count=1), "not a complex number"),
    "not finite": ("tran_ascii.raw", lambda data: re.sub(rb"\t(-?\d\.\d+e[-+]\d+)\n", b"\tnan\n",
                                                          bytes(data), count=1), "not finite"),
}


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_raw_file_raises(formats, tmp_path, case):
    source, change, reason = DAMAGE[case]
    path = damaged(formats / source, tmp_path / source, change)
    with pytest.raises(raw.RawError, match=re.escape(reason)) as error:
        raw.read(path)
    assert str(path) in str(error.value)
