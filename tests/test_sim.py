import pytest

from trswitch import sim


def lvl_includes(lines):
    return [line for line in sim.cells(lines) if line.endswith("spice/trsw_lvl.sp")]


def test_cells_skip_a_cell_the_deck_includes():
    deck = ["level shifter testbench", ".include spice/trsw_lvl.sp", ".end"]
    added = sim.cells(deck)
    assert lvl_includes(deck) == []
    assert any(line.endswith("spice/trsw_drv.sp") for line in added)


def test_cells_add_a_cell_the_deck_lacks():
    deck = ["driver testbench", ".include spice/trsw_drv.sp", ".end"]
    assert lvl_includes(deck) == [f".include {sim.ROOT / 'spice/trsw_lvl.sp'}"]
    assert not any(line.endswith("spice/trsw_drv.sp") for line in sim.cells(deck))


def test_cells_skip_an_arm_the_deck_includes_extracted():
    deck = ["sweep", ".include build/merged/trsw_arm_tx.spice", ".end"]
    added = sim.cells(deck)
    assert not any(line.endswith("spice/trsw_arm_tx.sp") for line in added)
    assert any(line.endswith("spice/trsw_arm_rx.sp") for line in added)


def test_cells_take_the_extracted_arms_when_asked(tmp_path, monkeypatch):
    for arm in ("tx", "rx", "sh"):
        (tmp_path / "build" / "merged").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "merged" / f"trsw_arm_{arm}.spice").write_text("")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    added = sim.cells(["macro bench", ".end"], extracted=True)
    assert f".include {tmp_path / 'build/merged/trsw_arm_tx.spice'}" in added
    assert not any(line.endswith("spice/trsw_arm_rx.sp") for line in added)
    assert any(line.endswith("spice/trsw_lvl.sp") for line in added)
    assert any(line.endswith("spice/trsw_arm_sh.sp") for line in sim.cells(["macro bench", ".end"]))


def test_cells_refuse_missing_extracted_arms(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimError, match="make layout"):
        sim.cells(["macro bench", ".end"], extracted=True)
