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
