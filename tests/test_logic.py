import pytest

from trswitch import logic

CASES = logic.ROOT / "tests" / "cases"


def test_failures_add_mismatches_and_unknowns():
    assert logic.failures("mismatches = 3\nreset_unknowns = 2\n") == 5
    assert logic.failures("noise\nreset_unknowns = 0\nmismatches = 0\n") == 0


@pytest.mark.parametrize("log", [
    "mismatches = 3\n",
    "mismatches = 3\nmismatches = 0\nreset_unknowns = 0\n",
    "mismatches = -1\nreset_unknowns = 0\n",
    "mismatches = x\nreset_unknowns = 0\n",
    "",
])
def test_missing_or_garbled_summary_fails(log):
    with pytest.raises(logic.LogicError):
        logic.failures(log)


def test_rtl_passes_the_testbench(tmp_path):
    count, log = logic.simulate(logic.RTL, tmp_path)
    assert count == 0
    assert "mismatches = 0" in log


def test_design_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate([CASES / "garbled_ctrl.sv"], tmp_path)
