import numpy as np
import pytest

from trswitch import raw


def ascii_plot(name="Transient Analysis", flags="real", variables=("time time", "v(ant) voltage"),
               rows=((0.0, 1.0), (1e-9, 2.0)), points=None):
    lines = ["Title: handmade", "Date: today", f"Plotname: {name}", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{variable.replace(' ', chr(9))}" for index, variable in enumerate(variables)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "handmade.raw"
    path.write_text(text)
    return path


def test_ascii_real(tmp_path):
    plot, = raw.read(write(tmp_path, ascii_plot()))
    assert (plot.title, plot.name, plot.flags, plot.scale) == ("handmade", "Transient Analysis", "real", "time")
    assert plot["V(ANT)"].tolist() == [1.0, 2.0]
    assert plot.types == {"time": "time", "v(ant)": "voltage"}


def test_ascii_complex_scale_is_real(tmp_path):
    text = ascii_plot("AC Analysis", "complex", ("frequency frequency grid=3", "v(ant) voltage"),
                      (("2.4e9,0", "0.5,-0.25"), ("2.5e9,0.0", "1e-3,2e-3")))
    plot, = raw.read(write(tmp_path, text))
    assert plot["frequency"].dtype == float
    assert plot["v(ant)"].tolist() == [0.5 - 0.25j, 1e-3 + 2e-3j]


def test_uppercase_names_are_lowered(tmp_path):
    plot, = raw.read(write(tmp_path, ascii_plot(variables=("TIME time", "I(VTX) current"))))
    assert list(plot.vectors) == ["time", "i(vtx)"]


def test_repeated_vector(tmp_path):
    same = ascii_plot(variables=("time time", "v(ant) voltage", "v(ant) voltage"), rows=((0, 1, 1), (1, 2, 2)))
    assert list(raw.read(write(tmp_path, same))[0].vectors) == ["time", "v(ant)"]
    different = ascii_plot(variables=("time time", "v(ant) voltage", "v(ant) voltage"), rows=((0, 1, 1), (1, 2, 3)))
    with pytest.raises(raw.RawError, match="appears twice"):
        raw.read(write(tmp_path, different))


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    ("\n\n", "no plots"),
    ("* a netlist\nr1 a b 50\n", "not an ngspice raw file"),
    (ascii_plot(points=0, rows=()), "no points"),
    (ascii_plot(flags="real complex"), "unknown flags"),
    (ascii_plot().replace("Plotname", "Plot name").replace("Plot name: ", "Plotname "), "garbled header"),
    (ascii_plot().replace("Flags: real\n", ""), "lacks flags"),
    (ascii_plot(variables=("time time", "v(ant) voltage dims=2")), "multi-dimensional"),
    (ascii_plot().replace("\t1.0\n", "\t1.0 7\n"), "garbled line"),
    (ascii_plot(rows=((0.0, 1.0), (1e-9, 2.0, 3.0))), "more data than"),
    (ascii_plot(rows=((0.0, 1.0), (2e-9, 2.0))).replace(" 1\t2e-09", " 2\t2e-09"), "expected point 1"),
])
def test_bad_file(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(raw.RawError, match=reason) as error:
        raw.read(path)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="nowhere.raw: cannot read"):
        raw.read(tmp_path / "nowhere.raw")


def test_binary_after_ascii(tmp_path):
    header = ascii_plot().split("Values:")[0] + "Binary:\n"
    table = np.array([[0.0, 1.5], [1e-9, -2.5]])
    path = tmp_path / "mixed.raw"
    path.write_bytes(ascii_plot().encode() + header.encode() + table.astype("<f8").tobytes())
    first, second = raw.read(path)
    assert first["v(ant)"].tolist() == [1.0, 2.0]
    assert second["v(ant)"].tolist() == [1.5, -2.5]


def test_select(tmp_path):
    plots = raw.read(write(tmp_path, ascii_plot() + ascii_plot("AC Analysis") + ascii_plot("AC Analysis")))
    assert raw.select(plots, "transient") is plots[0]
    with pytest.raises(raw.RawError, match="2 plots named 'ac'"):
        raw.select(plots, "ac")
    with pytest.raises(raw.RawError, match="0 plots named 'noise'"):
        raw.select(plots, "noise")


def test_missing_vector_names_the_others(tmp_path):
    plot, = raw.read(write(tmp_path, ascii_plot()))
    with pytest.raises(KeyError, match="time, v\\(ant\\)"):
        plot["v(rx)"]
