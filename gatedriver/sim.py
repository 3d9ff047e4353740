import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
TOP = CELLS / "bondpadgatedriver.spice"
EXTRACTED = ROOT / "build" / "extracted"
LEAVES = ("core", "driver", "uvlo")
LOCKOUT = "uvlo"
MACRO = "bondpadgatedriver"
LIMITS = ROOT / "signoff" / "bondpadgatedriver.limits.toml"
MODEL_WRAPPER = ROOT / "model" / "bondpadgatedriver.spice"
MODEL_OSDI = ROOT / "build" / "model" / "bondpadgatedriver.osdi"
VIEWS = ("schematic", "extracted", "model")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TIMEOUT_S = 600


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    vddh: float
    temp: float
    view: str = "schematic"

    def label(self):
        return f"{self.process}_{self.vdd:g}V_{self.vddh:g}V_{self.temp:g}C"


def corners(view, path=LIMITS):
    """The specification's corners, from the locked limits, as conditions in one view."""
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream)["corner"]
        return {entry["name"]: Condition(entry["process"], float(entry["vdd"]), float(entry["params"]["vddh"]),
                                         float(entry["temp"]), view) for entry in entries}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: cannot read the corners ({error!r})") from error


# DECK ASSEMBLY

def kit_header(process):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} {process}\n"


def header(condition):
    # Under signoff the corner's own header (with res, cap and mismatch) is used, and the
    # later .temp and .param lines move it to the condition asked for.
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    text = Path(signoff_header).read_text() if signoff_header else kit_header(condition.process)
    return text + f".temp {condition.temp}\n.param vdd={condition.vdd} vddh={condition.vddh}\n"


def cell_netlist():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    return f".include {netlist}\n" if netlist else ""


def cell_file(name, view):
    """A leaf or the whole macro in one view, the macro extracted flat from the top cell."""
    if view not in VIEWS:
        raise SimulationError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")
    if view != "extracted":
        return CELLS / f"{name}.spice"
    extracted = EXTRACTED / f"{name}.spice"
    if not extracted.exists():
        raise SimulationError(f"no extracted {name} at {extracted}, run make extract first")
    return extracted


def model_level(model):
    if model is None:
        raise SimulationError("the model view needs fitted parameters")
    return MODEL_WRAPPER.read_text() + model.card() + "\n"


def defines(netlist, name):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read the netlist {netlist} ({error.strerror})") from error
    return re.search(rf"^\.subckt\s+{name}\b", text, re.M | re.I) is not None


def top_level(view, model=None):
    if view == "model":
        return model_level(model)

    # The macro's own extraction carries the top cell's wiring, which the leaves lack.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and defines(netlist, MACRO):
        return ""
    if view == "extracted" and not netlist:
        # Some benches also place the lockout alone, which the flat macro does not define.
        return f".include {cell_file(MACRO, view)}\n.include {cell_file(LOCKOUT, view)}"
    text = TOP.read_text()
    for name in LEAVES:
        text = text.replace(f".include {name}.spice", block(name, view))
    return text


def block(name, view):
    # Under signoff the netlist already holds core and driver in the view that it judges.
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    return f".include {cell_file(name, view)}"


def deck(bench, condition, params=None, model=None):
    body = (BENCHES / f"{bench}.sp").read_text()
    title, _, body = body.partition("\n")
    if f".include ../cells/{MACRO}.spice" in body:
        body = body.replace(f".include ../cells/{MACRO}.spice", top_level(condition.view, model))
    for name in LEAVES:
        if f".include ../cells/{name}.spice" in body:
            body = body.replace(f".include ../cells/{name}.spice", block(name, condition.view))
    body = body.replace(".include fixture.spice", f".include {BENCHES / 'fixture.spice'}")
    body = body.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = re.sub(r"^\.end\s*$", overrides + ".end", body, flags=re.M)
    # The model stands for the whole macro. Signoff's netlist holds the macro's extraction
    # under the same name, and ngspice would take that first.
    cells = "" if condition.view == "model" else cell_netlist()
    return f"{title}\n{header(condition)}{cells}{body}"


def spiceinit(view):
    # Under signoff its own start-up file, which loads the compiled model, must be the one
    # read, and ngspice reads a local .spiceinit in its place.
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None
    if view != "model":
        return SPICEINIT
    if not MODEL_OSDI.exists():
        raise SimulationError(f"no compiled model at {MODEL_OSDI}, run make model first")
    return SPICEINIT + f"osdi {MODEL_OSDI}\n"


# RUNNING NGSPICE

def run(bench, condition, folder, params=None, model=None, files=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = spiceinit(condition.view)
    if init is not None:
        (folder / ".spiceinit").write_text(init)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck(bench, condition, params, model))
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder}: ngspice ran past {TIMEOUT_S} s")
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|.*fatal)", text, re.M | re.I):
        raise SimulationError(f"{folder}: ngspice failed, see run.log")
    trace = folder / f"{bench}.txt"
    if not trace.exists():
        raise SimulationError(f"{folder}: no {trace.name} written")
    return trace


def run_many(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))
