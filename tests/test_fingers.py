import pytest

from trswitch import fingers

NETLIST = """* extracted
.subckt arm a b g vss
X0 a g n1 vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=10u l=0.45u pre_layout=0
X1 n1 g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=5u w=10u l=0.45u pre_layout=0
X2 a g n1 vss sg13_hv_nmos ad=3p pd=7u as=2p ps=6u w=10u l=0.45u pre_layout=0
X3 n1 g b vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=0.45u pre_layout=0
X4 a b vss rhigh l=7.4u w=0.5u b=0
C0 a vss 12f
.ends
"""


def instances(text):
    return [line for line in text.splitlines() if "sg13_hv_nmos" in line]


def test_fingers_in_both_orientations_join():
    text, count, groups = fingers.merged(NETLIST)
    assert (count, groups) == (4, 3)
    lines = instances(text)
    joined = [line for line in lines if line.endswith("m=2")]
    assert len(joined) == 1 and "ad=1p pd=5u as=2p ps=6u" in joined[0]
    assert sum(int(line.rsplit("m=", 1)[1]) for line in lines) == 4
    assert "X4 a b vss rhigh l=7.4u w=0.5u b=0" in text and "C0 a vss 12f" in text


def test_other_sizes_stay_apart():
    text, _, _ = fingers.merged(NETLIST.replace("X1 n1 g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=5u w=10u",
                                                "X1 n1 g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=5u w=5u"))
    assert all(line.endswith("m=1") for line in instances(text))


def test_continuation_lines_are_read():
    text, count, groups = fingers.merged(NETLIST.replace(" w=10u l=0.45u pre_layout=0\nX1", "\n+ w=10u l=0.45u pre_layout=0\nX1"))
    assert (count, groups) == (4, 3)


@pytest.mark.parametrize("broken", ["ad=1p pd=5u as=2p ps=6u w=10u l=0.45u pre_layout=0 m=2",
                                    "ad=1p pd=5u as=2p ps=6u w=10u l=0.45u pre_layout",
                                    "ad=1p pd=5u w=10u l=0.45u pre_layout=0"])
def test_unexpected_fingers_fail(broken):
    with pytest.raises(fingers.FingerError):
        fingers.merged(NETLIST.replace("ad=1p pd=5u as=2p ps=6u w=10u l=0.45u pre_layout=0\nX1", broken + "\nX1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="error"):
        fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
