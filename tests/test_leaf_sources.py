"""Leaf netlists with the drawn cells extracted, and the levels above them"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import melbench  # noqa: E402


def make_tree(root, cells, extracted):
    (root / "build/xschem").mkdir(parents=True)
    (root / "build/extracted").mkdir(parents=True)
    for cell in cells:
        (root / "build/xschem" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    for cell in extracted:
        (root / "build/extracted" / f"{cell}.spice").write_text(f"* {cell}, extracted\n.subckt {cell} a\n.ends\n")


def test_drawn_cell_reads_its_extraction(tmp_path):
    make_tree(tmp_path, ["bias", "vco_bank", "vco_core"], ["vco_bank"])
    sources = melbench.leaf_sources(tmp_path)
    names = [str(path.relative_to(tmp_path)) for path in sources]
    print(names)
    assert names == ["build/xschem/bias.spice", "build/extracted/vco_bank.spice", "build/xschem/vco_core.spice"]


def test_missing_extraction_fails(tmp_path):
    make_tree(tmp_path, ["bias", "vco_bank"], [])
    with pytest.raises(melbench.BenchError, match="vco_bank"):
        melbench.leaf_sources(tmp_path)


def test_no_schematics_fails(tmp_path):
    (tmp_path / "build/xschem").mkdir(parents=True)
    with pytest.raises(melbench.BenchError, match="make netlist"):
        melbench.leaf_sources(tmp_path)


def test_levels_above_hold_subcircuits_only(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/vco.spice").write_text("* vco\n.subckt vco a b\nC1 a b 1f\n.ends vco\n")
    assert [path.name for path in melbench.levels_above(tmp_path)] == ["vco.spice"]


def test_element_outside_a_subcircuit_fails(tmp_path):
    # A bare wire load in the levels above joined every deck's top level, where its node floated
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/wiring.spice").write_text("* wiring\nCxp0 xp0 vss 1f\n")
    with pytest.raises(melbench.BenchError, match="wiring.spice line 2 lies outside a subcircuit"):
        melbench.levels_above(tmp_path)


def test_project_levels_above_hold_subcircuits_only():
    assert melbench.levels_above()
