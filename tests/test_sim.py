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


# MISMATCH HEADER

def test_seeded_condition_takes_the_mismatch_section(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = sim.header(sim.Condition("ss", 1.62, 4.5, 85, seed=7))
    assert text.splitlines()[0].endswith("sky130.lib.spice ss_mm")
    assert ".option seed=7" in text


def test_unseeded_condition_takes_the_plain_section(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = sim.header(sim.Condition("ss", 1.62, 4.5, 85))
    assert text.splitlines()[0].endswith("sky130.lib.spice ss")
    assert "seed" not in text


def test_seeds_get_their_own_folders():
    first = sim.Condition("ss", 1.8, 5.0, 27, seed=1)
    second = sim.Condition("ss", 1.8, 5.0, 27, seed=2)
    assert first.label() != second.label() != sim.Condition("ss", 1.8, 5.0, 27).label()


def test_seed_under_signoff_header_fails(monkeypatch, tmp_path):
    signoff_header = tmp_path / "header.spice"
    signoff_header.write_text(".option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff_header))
    with pytest.raises(sim.SimulationError):
        sim.header(sim.Condition("ss", 1.62, 4.5, 85, seed=1))


def test_simulation_limit_must_be_positive():
    with pytest.raises(ValueError):
        sim.limit_simulations(0)
