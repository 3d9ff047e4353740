import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
TOP = CELLS / "bondpadgatedriver.spice"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "core.spice"
VIEWS = ("schematic", "extracted")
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


def top_level(view):
    # Under signoff the netlist already holds core and driver in the view that it judges.
    text = TOP.read_text()
    if os.environ.get("SIGNOFF_NETLIST"):
        return re.sub(r"^\.include .*$", "", text, flags=re.M)
    if view not in VIEWS:
        raise SimulationError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")
    core = CELLS / "core.spice"
    if view == "extracted":
        if not EXTRACTED_CORE.exists():
            raise SimulationError(f"no extracted core at {EXTRACTED_CORE}, run make extract first")
        core = EXTRACTED_CORE
    text = text.replace(".include core.spice", f".include {core}")
    return text.replace(".include driver.spice", f".include {CELLS / 'driver.spice'}")


def deck(bench, condition, params=None):
    body = (BENCHES / f"{bench}.sp").read_text()
    title, _, body = body.partition("\n")
    body = body.replace(".include ../cells/bondpadgatedriver.spice", top_level(condition.view))
    body = body.replace(".include fixture.spice", f".include {BENCHES / 'fixture.spice'}")
    body = body.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = re.sub(r"^\.end\s*$", overrides + ".end", body, flags=re.M)
    return f"{title}\n{header(condition)}{cell_netlist()}{body}"


# RUNNING NGSPICE

def run(bench, condition, folder, params=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(bench, condition, params))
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
