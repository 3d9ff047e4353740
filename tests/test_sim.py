import pytest

from gatedriver import sim


def test_schematic_view_includes_the_cells_by_path(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = sim.top_level("schematic")
    assert f".include {sim.CELLS / 'core.spice'}" in text
    assert f".include {sim.CELLS / 'driver.spice'}" in text


def test_extracted_view_takes_the_extracted_core(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extracted = tmp_path / "core.spice"
    extracted.write_text(".subckt core\n.ends\n")
    monkeypatch.setattr(sim, "EXTRACTED_CORE", extracted)
    text = sim.top_level("extracted")
    assert f".include {extracted}" in text
    assert "cells/core.spice" not in text


def test_extracted_view_without_an_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sim, "EXTRACTED_CORE", tmp_path / "missing.spice")
    with pytest.raises(sim.SimulationError):
        sim.top_level("extracted")


def test_unknown_view_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.top_level("layout")


def test_signoff_netlist_replaces_the_included_cells(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/somewhere/cells.spice")
    text = sim.top_level("schematic")
    assert ".include" not in text
    assert ".subckt bondpadgatedriver" in text
