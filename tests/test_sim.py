import pytest

from gatedriver import model, sim


def test_schematic_view_includes_the_cells_by_path(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = sim.top_level("schematic")
    assert f".include {sim.CELLS / 'core.spice'}" in text
    assert f".include {sim.CELLS / 'driver.spice'}" in text
    assert f".include {sim.CELLS / 'uvlo.spice'}" in text


def extractions(folder, names=("core", "driver", "uvlo", "bondpadgatedriver")):
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")


def test_extracted_view_takes_the_macro_extracted_flat_and_the_lockout(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extractions(tmp_path)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    text = sim.top_level("extracted")
    assert text == f".include {tmp_path / 'bondpadgatedriver.spice'}\n.include {tmp_path / 'uvlo.spice'}"


@pytest.mark.parametrize("missing", ["core", "driver", "uvlo"])
def test_block_bench_without_a_leaf_extraction_fails(monkeypatch, tmp_path, missing):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extractions(tmp_path, [name for name in ("core", "driver", "uvlo") if name != missing])
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    with pytest.raises(sim.SimulationError, match=missing):
        sim.block(missing, "extracted")


def test_extracted_view_without_the_macro_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extractions(tmp_path, ("core", "driver", "uvlo"))
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    with pytest.raises(sim.SimulationError, match="bondpadgatedriver"):
        sim.top_level("extracted")


def test_unknown_view_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.top_level("layout")


def test_signoff_netlist_replaces_the_included_cells(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core in q\n.ends\n.subckt driver q gate\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = sim.top_level("schematic")
    assert ".include" not in text
    assert ".subckt bondpadgatedriver" in text


def test_signoff_netlist_with_the_macro_takes_its_own(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core in q\n.ends\n.SUBCKT bondpadgatedriver in gate\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sim.top_level("extracted") == ""


def test_model_deck_leaves_the_signoff_netlist_out(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bondpadgatedriver in gate\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    parameters = model.Parameters(1e-9, 0.5e-9, 1.1e-9, 0.6e-9, 0.7e-9, 27, 33)
    condition = sim.Condition("tt", 1.8, 5.0, 27, "model")
    text = sim.deck("delay", condition, model=parameters)
    assert str(netlist) not in text
    assert ".model gatemodel" in text
    assert str(netlist) in sim.deck("delay", sim.Condition("tt", 1.8, 5.0, 27, "extracted"))


def test_unreadable_signoff_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(sim.SimulationError):
        sim.top_level("schematic")


def test_model_view_puts_the_wrapper_and_its_card_in_place(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    parameters = model.Parameters(1e-9, 0.5e-9, 1.1e-9, 0.6e-9, 0.7e-9, 27, 33)
    text = sim.top_level("model", parameters)
    assert "NMODEL in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh gatemodel" in text
    assert parameters.card() in text
    assert "core.spice" not in text


def test_model_view_without_parameters_fails():
    with pytest.raises(sim.SimulationError):
        sim.top_level("model")


def test_model_view_without_a_compiled_model_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(sim, "MODEL_OSDI", tmp_path / "missing.osdi")
    with pytest.raises(sim.SimulationError):
        sim.spiceinit("model")


def test_own_start_up_file_loads_the_model_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    compiled = tmp_path / "model.osdi"
    compiled.write_bytes(b"")
    monkeypatch.setattr(sim, "MODEL_OSDI", compiled)
    assert f"osdi {compiled}" in sim.spiceinit("model")
    assert "osdi" not in sim.spiceinit("extracted")
    assert "num_threads=1" in sim.spiceinit("extracted")


def test_signoff_start_up_file_is_left_in_charge(monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/somewhere/spice")
    assert sim.spiceinit("model") is None
    assert sim.spiceinit("schematic") is None


def test_block_benches_take_the_view_of_each_cell(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extractions(tmp_path)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    assert sim.block("core", "extracted") == f".include {tmp_path / 'core.spice'}"
    assert sim.block("driver", "extracted") == f".include {tmp_path / 'driver.spice'}"
    assert sim.block("driver", "schematic") == f".include {sim.CELLS / 'driver.spice'}"
    monkeypatch.setenv("SIGNOFF_NETLIST", "/somewhere/cells.spice")
    assert sim.block("core", "extracted") == ""


def test_corners_are_the_four_of_the_specification():
    corners = sim.corners("extracted")
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert (corners["ss_hot"].process, corners["ss_hot"].vdd, corners["ss_hot"].vddh, corners["ss_hot"].temp) == ("ss", 1.62, 4.5, 85.0)
    assert corners["ff_cold"].view == "extracted"


def test_unreadable_corner_list_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(sim.SimulationError):
        sim.corners("extracted", tmp_path / "limits.toml")
