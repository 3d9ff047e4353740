import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gatedriver import model, plots, records, trim
from gatedriver.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
MACRO = "bondpadgatedriver"
DRAWN = {  # configuration of kind analog: heading, source of its rows, command-line option
    "core": ("Core alone", "extracted core", "core"),
    "driver": ("Driver alone", "extracted driver", "driver"),
    "macro": ("Whole macro", "extracted macro", "top"),
    "uvlo": ("Lockout alone", "extracted lockout", "uvlo"),
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

DELAY_ROWS = {"delay_rise": "tplh", "delay_fall": "tphl", "rise_time": "rise", "fall_time": "fall"}
MODEL_ROWS = ("model_delay", "d_error_ps")
MODEL_PARAMETERS = {  # printed name: column heading
    "t_core_rise_ns": "t_core_rise (ns)",
    "a_fall_ns": "a_fall (ns)",
    "k_fall_ns": "k_fall (ns)",
    "t_driver_rise_ns": "t_driver_rise (ns)",
    "t_driver_fall_ns": "t_driver_fall (ns)",
    "r_up_ohm": "r_up (ohm)",
    "r_down_ohm": "r_down (ohm)",
}
MODEL_DISTORTIONS = [f"d{code}_{side}_ps" for code in model.CHECK_CODES for side in ("model", "circuit")]

UVLO_ROWS = ("uvlo_assert", "uvlo_release", "uvlo_hysteresis", "uvlo_filter", "uvlo_current")
UVLO_MISMATCH_ROWS = ("uvlo_assert_mismatch", "uvlo_release_mismatch", "uvlo_hysteresis_mismatch")
UVLO_MISMATCH_CORNERS = ("ss_hot", "ss_cold")
UVLO_BOUNCE_ROWS = ("uvlo_bounce_steady", "uvlo_bounce_ramp", "uvlo_bounce_pattern")
UVLO_BOUNCE_CORNER = "ss_hot"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

SHOWN_PLOTS = ("distortion_codes", "pulse_10ns", "duty", "uvlo", "layout")  # made by other targets
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MINUS = "\u2212"
IBIAS_UA = 10
PERIOD_PS = 1e6  # make duty runs at 1 MHz


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vddl: float
    vddh: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    maximum: float | None


@dataclass(frozen=True)
class Line:
    row: Row
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str
    source: str


@dataclass(frozen=True)
class Run:
    name: str
    verdict: str
    lines: list


def read_text(path, hint=""):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing{hint}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


# CONFIGURATIONS

def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from error


def load_configuration(path, root=ROOT):
    data = load_toml(path)
    includes = data.get("include", [])
    parts = [load_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)] + [data]
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddh"]),
                          float(entry["temp"])) for part in parts for entry in part.get("corner", [])]
        rows = [Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("max"))
                for part in parts for entry in part.get("spec", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a [[corner]] or [[spec]] entry lacks a key ({error!r})") from error
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] entries")
    abouts = [row.about for row in rows]
    shared = sorted({about for about in abouts if abouts.count(about) > 1})
    if shared:
        raise DatasheetError(f"{path}: rows share the about text {shared[0]!r}, so table.md cannot name them")
    return corners, rows


# WHAT SIGNOFF LEFT

def cells(text):
    text = text.strip()
    if len(text) < 2 or not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def table_number(path, number, column, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{number}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{number}: {column} {text!r} is not finite")
    return value


def source(configuration, row):
    if configuration == MACRO:
        return "model against the extracted macro" if row.figure.startswith("model.") else "extracted macro"
    return DRAWN[configuration][1]


def signoff_table(path, configuration, rows):
    lines = read_text(path, ": run make check first, whose signoff runs leave it").splitlines()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{path}: does not begin with the header | {' | '.join(TABLE_HEADER)} |")
    by_about = {row.about: row for row in rows}

    found = {}
    for number, text in enumerate(lines[2:], 3):
        if not text.strip():
            continue
        fields = cells(text)
        if fields is None or len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a table line of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, least, greatest, status = fields
        row = by_about.get(about)
        if row is None:
            raise DatasheetError(f"{path}:{number}: the row {about!r} is in no [[spec]] row of the {configuration} configuration")
        if row.name in found:
            raise DatasheetError(f"{path}:{number}: the row {row.name} appears twice")
        if not limit or not status:
            raise DatasheetError(f"{path}:{number}: the row {row.name} has no limit or no status")
        if any((worst, where, least, greatest)) and not all((worst, where, least, greatest)):
            raise DatasheetError(f"{path}:{number}: the row {row.name} gives only part of worst, where, least and greatest")
        figures = [table_number(path, number, column, text) if text else None
                   for column, text in (("worst", worst), ("least", least), ("greatest", greatest))]
        found[row.name] = Line(row, limit, figures[0], unit, where, figures[1], figures[2], status,
                               source(configuration, row))

    missing = [row.name for row in rows if row.name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for the rows {', '.join(missing)} of the {configuration} configuration")
    return [found[row.name] for row in rows]


def report_of(path, configuration):
    try:
        report = json.loads(read_text(path, ": run make check first"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(report, dict) or report.get("name") != configuration:
        raise DatasheetError(f"{path}: not the report of the {configuration} configuration")
    return report


def macro_area(path, configuration, cell=MACRO):
    """Area of the drawn macro, as its run reported it."""
    figures = report_of(path, configuration).get("figures")
    name = f"{cell}.area_um2"
    try:
        area = float(figures[name])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{path}: the figure {name} is missing or not a number") from None
    if not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{path}: the figure {name} is not positive")
    return area


def verdict(path, configuration):
    report = report_of(path, configuration)
    if "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report.get('verdict')!r} is not one of {', '.join(VERDICTS)}")
    return report["verdict"]


def pending_items(path):
    items = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: the key {line.strip()!r} has no reason")
        items.append(parts)
    return items


def signoff_values(path):
    table = list(csv.reader(read_text(path, ": run make check first").splitlines()))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{number}: not a line of {len(VALUES_HEADER)} fields with a row and a place")
        key = (fields[0], fields[1])
        if key in values:
            raise DatasheetError(f"{path}:{number}: {fields[0]} at {fields[1]} appears twice")
        values[key] = table_number(path, number, "value", fields[2])
    return values


def pick(values, path, names, corners):
    missing = [f"{name} at {corner.name}" for name in names for corner in corners if (name, corner.name) not in values]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return {name: {corner.name: values[(name, corner.name)] for corner in corners} for name in names}


def named_corners(corners, names):
    known = {corner.name: corner for corner in corners}
    absent = [name for name in names if name not in known]
    if absent:
        raise DatasheetError(f"the macro's configuration has no corner {', '.join(absent)}")
    return [known[name] for name in names]


def pick_samples(values, path, names, corners):
    found = {(name, corner.name): {} for name in names for corner in corners}
    for (name, where), value in values.items():
        match = SAMPLE.match(where)
        if match and (name, match.group(1)) in found:
            found[(name, match.group(1))][int(match.group(2))] = value

    # every row needs every sample that any of them has
    missing = []
    for corner in corners:
        numbers = sorted(set().union(*(found[(name, corner.name)] for name in names))) or [1]
        missing += [f"{name} at {corner.name} sample {sample}" for name in names for sample in numbers
                    if sample not in found[(name, corner.name)]]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return {name: {corner.name: list(found[(name, corner.name)].values()) for corner in corners} for name in names}


def printed_figures(path, names):
    found = {}
    for number, line in enumerate(read_text(path, ": the model bench prints its figures there").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise DatasheetError(f"{path}:{number}: {name} is printed twice")
        found[name] = table_number(path, number, name, match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: the model bench printed no {', '.join(missing)}")
    return found


# RECORDED SWEEPS

RECORDED = {  # file stem: key columns, number columns, the view its '#' lines name
    "distortion_codes": (("corner", "code"), ("distortion_ps",), "extracted"),
    "trim_sweep": (("process", "code"), ("distortion_ps",), "extracted"),
    "vssh_offset": (("corner", "direction"), ("largest_offset_v", "searched_to_v"), "extracted"),
    "step_survival": (("corner", "supply", "edge_ns"), ("largest_step_v", "searched_to_v"), "extracted"),
    "pulse_width": (("corner", "polarity"), ("shortest_ns", "resolution_ns", "held_runs"), "extracted"),
    "bias_open_delay": (("corner",), ("tplh_ns", "tphl_ns"), "extracted"),
    "bond_wire": (("corner",), ("largest_nh", "searched_to_nh", "span_max_v", "span_min_v", "vssh_max_v",
                                "vssh_min_v"), "extracted"),
    "duty_tt": (("code", "input_duty_pct"), ("output_duty_pct",), "model"),
}
UNBOUNDED = {"largest_nh"}  # none where even the start of the search failed
RANGES = {
    "largest_nh": (0, math.inf),
    "shortest_ns": (0, math.inf),
    "resolution_ns": (0, math.inf),
    "held_runs": (0, math.inf),
    "input_duty_pct": (0, 100),
    "output_duty_pct": (0, 100),
}
EDGES_NS = (2.0, 0.2)


@dataclass(frozen=True)
class Sweep:
    record: records.Record
    data: dict

    def caption(self):
        view = "model" if RECORDED[self.record.path.stem][2] == "model" else "extracted macro"
        return f"Source: {view}, make {self.record.target}, run on {self.record.date}."

    def remarks(self, prefix, heading):
        # Findings that the sweep wrote among its '#' lines, listed as they stand
        found = [comment for comment in self.record.comments if comment.startswith(prefix)]
        return "" if not found else f"\n\n{heading}\n\n" + "\n".join(f"- {comment}" for comment in found)


def decimal(text):
    try:
        return float(text)
    except ValueError:
        raise ValueError("is not a number") from None


def key_readers(corners):
    def choice(allowed, convert=str):
        def read(text):
            if text not in allowed:
                raise ValueError(f"is not one of {', '.join(allowed)}")
            return convert(text)
        return read

    def edge(text):
        matches = [known for known in EDGES_NS if math.isclose(decimal(text), known)]
        if not matches:
            raise ValueError(f"is not one of {', '.join(map(str, EDGES_NS))}")
        return matches[0]

    return {
        "corner": choice([corner.name for corner in corners]),
        "process": choice(list(dict.fromkeys(corner.process for corner in corners))),
        "code": choice([str(code) for code in trim.CODES], int),
        "direction": choice(("above", "below")),
        "supply": choice(("vddh", "vssh")),
        "polarity": choice(("low", "high")),
        "edge_ns": edge,
        "input_duty_pct": decimal,
    }


def read_sweep(path, corners):
    keys, numbers, view = RECORDED[path.stem]
    record = records.read(path, keys + numbers)
    if not record.says(view):
        raise RecordError(f"{path}: the '#' lines do not name the {view} view")
    readers = key_readers(corners)

    data = {}
    for line, fields in record.rows:
        key = []
        for column in keys:
            try:
                key.append(readers[column](fields[column]))
            except ValueError as error:
                raise RecordError(f"{path}:{line}: {column} {fields[column]!r} {error}") from None
        values = [None if column in UNBOUNDED and fields[column] == "none" else record.number(line, fields, column)
                  for column in numbers]
        for column, value in zip(keys + numbers, key + values):
            low, high = RANGES.get(column, (-math.inf, math.inf))
            if column in RANGES and value is not None and not low <= value <= high:
                raise RecordError(f"{path}:{line}: {column} {value:g} is outside {low:g} to {high:g}")
        if tuple(key) in data:
            raise RecordError(f"{path}:{line}: {', '.join(map(str, key))} appears twice")
        data[tuple(key)] = values[0] if len(values) == 1 else tuple(values)
    return Sweep(record, data)


def recorded_sweeps(folder, corners):
    sweeps = {stem: read_sweep(Path(folder) / f"{stem}.csv", corners) for stem in RECORDED}

    # the trim and duty tables need every code
    processes = dict.fromkeys(corner.process for corner in corners)
    for stem, groups in (("distortion_codes", [corner.name for corner in corners]), ("trim_sweep", processes)):
        missing = [f"{group} code {code}" for group in groups for code in trim.CODES
                   if (group, code) not in sweeps[stem].data]
        if missing:
            raise RecordError(f"{sweeps[stem].record.path}: no data for {', '.join(missing)}")
    duties = {code: sorted(duty for other, duty in sweeps["duty_tt"].data if other == code) for code in trim.CODES}
    if len({tuple(each) for each in duties.values()}) != 1 or len(duties[0]) < 2:
        raise RecordError(f"{sweeps['duty_tt'].record.path}: every code must be swept over the same two or more input duties")
    return sweeps


# FORMATTING

def number(value, digits=3):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}".replace("-", MINUS)


def fixed(value, decimals=1):
    return f"{value:.{decimals}f}".replace("-", MINUS)


def plain(value):
    return f"{value:g}".replace("-", MINUS)


def volts(value):
    text = f"{value:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def spread(low, high, show=number):
    return show(low) if show(low) == show(high) else f"{show(low)} to {show(high)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_link(name, alt, made_by):
    return f"![{alt}](plots/{name}.png)\n\ndoc/plots/{name}.png, made by `make {made_by}`."


def by_corner(corners, columns, cell):
    return [[corner.name, *(cell(corner.name, column) for column in columns)] for corner in corners]


def bounded(value, limit, unit):
    # A search that found no failure reports its own end, so the figure is only a lower bound.
    if abs(value) >= abs(limit):
        return f"≥ {plain(abs(limit))} {unit}, no failure found"
    return f"{number(value)} {unit}"


# SECTIONS

def description():
    return """# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that level-shifts the 1.8 V PWM of a boost converter and drives the gate of its off-chip switch to VDDH (5 V). The level shift is pulse-triggered. Each input edge becomes a set or reset pulse that flips a cross-coupled 5 V PMOS latch, and weak pull-downs driven by the input's static level set the latch at power-up and hold its low node. A down-shifter reads the latch back, and each pulse lasts until the latch reads the input's state, so a pulse cut short, a late VDDL or a brown-out does not leave the latch in the wrong state. A tapered inverter driver follows the latch, and an undervoltage lockout holds the gate low while VDDH is too low to drive the switch. The falling edge of the input passes through a current-starved stage whose 3-bit trim, chosen once in production, cancels the skew between the rising and the falling delay.

The core (trim_delay, edge_detector and level_shifter), the driver, the lockout and the top cell that joins them are drawn in Magic and extracted. Every figure below names its source: "extracted macro" is an ngspice simulation of the top cell extracted flat, with the wiring between core and driver, "extracted core", "extracted driver" and "extracted lockout" are simulations of one block's extraction, and "model" is the Verilog-A model."""


def conditions_section(corners):
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    if typical is None:
        raise DatasheetError("the macro's configuration has no typical (tt) corner")
    rows = []
    for label, attribute, unit, show in (("VDDL (vddl to vssl)", "vddl", "V", volts),
                                         ("VDDH (vddh to vssh)", "vddh", "V", volts),
                                         ("Temperature", "temp", "C", plain)):
        values = [getattr(corner, attribute) for corner in corners]
        rows.append([label, show(min(values)), show(getattr(typical, attribute)), show(max(values)), unit])
    rows.append(["Bias current into ibias", "", str(IBIAS_UA), "", "uA"])
    rows.append(["vssh against vssl, while switching", "", "0", "", "V"])
    corner_rows = [[corner.name, corner.process, volts(corner.vddl), volts(corner.vddh), plain(corner.temp)]
                   for corner in corners]
    return f"""## Operating conditions

{table(["Parameter", "Min", "Typ", "Max", "Unit"], rows)}

The gate drives a 1 pF pad estimate, then 5 ohm in series with 10 pF (the switch gate). Every testbench drives in through a sky130_fd_sc_hd__buf_2 fed with 100 ps edges, and times are taken at 50 % of the swing on in and at the 10 pF capacitor. Switching is specified with the two grounds together. While vssh steps against vssl the latch must only hold its state, with the input static.

The figures are simulated at four corners:

{table(["Corner", "Process", "VDDL (V)", "VDDH (V)", "Temperature (C)"], corner_rows)}"""


PORTS = [
    ["in", "input", "VDDL", "gates of nfet_01v8 and pfet_01v8", "PWM, high turns the switch on"],
    ["trim0, trim1, trim2", "input", "VDDL", "gates of nfet_01v8", "static trim code, trim0 is the LSB"],
    ["ibias", "input", "VDDL", "drain and gate of a diode-connected nfet_01v8", f"{IBIAS_UA} uA into the pin, open turns on the bias-loss bypass"],
    ["gate", "output", "VDDH", "drains of nfet_g5v0d10v5 and pfet_g5v0d10v5", "to the bond pad and the switch gate, follows in"],
    ["vddl", "supply", "VDDL", "pfet_01v8 sources and n-wells, gate of the monitor's nfet_g5v0d10v5", "input-side supply"],
    ["vssl", "supply", "VDDL", "nfet_01v8 sources, the substrate, the sources of the monitor's and the down-shifter's nfet_g5v0d10v5", "input-side ground"],
    ["vddh", "supply", "VDDH", "pfet_g5v0d10v5 sources and n-wells, the deep n-well ring", "gate-drive supply"],
    ["vssh", "supply", "VDDH", "nfet_g5v0d10v5 sources and the isolated p-well", "gate-drive ground"],
]


def ports_section():
    return f"""## Ports

{table(["Port", "Direction", "Domain", "Devices on the pin", "Description"], PORTS)}

The 1.8 V side uses nfet_01v8 and pfet_01v8, and the 5 V side uses the g5v0d10v5 devices. No document of the project gives absolute maximum ratings, so none are stated here, and every pin must stay within the operating range of its device class. The VDDL monitor senses vddl against vssl through a 5 V NMOS, and the down-shifter reads the latch through two 5 V NMOS with their sources on vssl. These three are the only g5v0d10v5 devices on the VDDL pins."""


def result_rows(lines):
    rows = []
    for line in lines:
        limit = line.limit if line.limit == "no limit" or not line.unit else f"{line.limit} {line.unit}"
        if line.worst is None:
            worst, span = "none", "none"
        else:
            worst = f"{number(line.worst)} {line.unit}".strip() + f" at {line.where}"
            span = spread(line.least, line.greatest)
        rows.append([f"`{line.row.name}`", line.row.about, re.sub(r"-(?=\d)", MINUS, limit), worst, span,
                     line.status, line.source])
    return rows


def results_section(runs, pending):
    verdicts = table(["Configuration", "Last line of `signoff run`"],
                     [[f"signoff/{run.name}.toml", f"SIGNOFF {run.verdict}"] for run in runs])
    if pending:
        open_items = ("The open items of signoff/pending, which signoff still runs and prints:\n\n"
                      + table(["Key", "Reason"], [[f"`{key}`", reason] for key, reason in pending]))
    else:
        open_items = "signoff/pending lists no open items."
    header = ["Row", "Parameter", "Limit", "Worst", "Least to greatest", "Status", "Source"]
    macro, *drawn = runs
    blocks = "\n\n".join(f"### {DRAWN[run.name][0]}\n\n{table(header, result_rows(run.lines))}" for run in drawn)
    return f"""## Results

The tables below are taken from the last `signoff run` of each configuration, which `make check` runs. Only SIGNOFF PASS is a sign-off, and SIGNOFF OPEN means that everything that failed is on the pending list.

{verdicts}

{open_items}

Limit, worst, place and status are as signoff reports them. Least to greatest spans every corner of a row, or every mismatch sample of the mismatch rows.

### Macro

{table(header, result_rows(macro.lines))}

Every bench of the whole circuit runs on the top cell extracted flat. The model bench's block runs read q inside the extracted macro and drive the extracted driver alone.

{blocks}

{figure_link("delay_corners", "delay and edge times at each corner", "datasheet")} It shows the values of the rows delay_rise, delay_fall, rise_time and fall_time at each corner in the last `signoff run`, extracted macro."""


def model_section(corners, fitted, agreement):
    parameters = [[corner.name, *(number(fitted[corner.name][name], 4) for name in MODEL_PARAMETERS)]
                  for corner in corners]
    rows = []
    for corner in corners:
        printed = fitted[corner.name]
        rows.append([corner.name, *(fixed(printed[name]) for name in MODEL_DISTORTIONS),
                     number(agreement["model_delay"][corner.name]), number(agreement["d_error_ps"][corner.name])])
    headings = [f"D({code}) {side} (ps)" for code in model.CHECK_CODES for side in ("model", "circuit")]
    return f"""## Verilog-A model

The model (model/bondpadgatedriver.va) delays the rising edge by t_core_rise + t_driver_rise and the falling edge by a_fall + k_fall/({trim.BASE_UNITS} + code) + t_driver_fall, and drives the gate load through r_up or r_down. Its model bench fits these parameters at each corner from block runs at codes 0 and 7, in to q inside the extracted macro and the extracted driver alone fed with that q, then simulates the model and the whole circuit at codes 0, 3 and 7. Code 3 is held out of the fit. The parameters below are those that the bench printed in the last `signoff run`.

{table(["Corner", *MODEL_PARAMETERS.values()], parameters)}

D is the distortion of a 20 ns low pulse. The last two columns are the rows model_delay (largest delay error over both edges and the three codes) and d_error_ps (largest difference of D).

{table(["Corner", *headings, "model_delay (%)", "d_error_ps (ps)"], rows)}"""


def trim_section(sweeps, corners):
    measured = sweeps["trim_sweep"].data
    chosen, trim_rows = {}, []
    for process in dict.fromkeys(corner.process for corner in corners):
        values = {code: measured[(process, code)] for code in trim.CODES}
        try:
            result, note = trim.search(lambda code: values[code]), ""
        except trim.TrimOutOfRange as error:
            result, note = error.result, ", out of range"
        chosen[process] = result.code
        trim_rows.append([process, fixed(values[0]), fixed(values[7]), fixed(result.a), f"{result.code}{note}",
                          fixed(result.residual_ps)])

    at_corners = sweeps["distortion_codes"].data
    corner_rows = []
    for corner in corners:
        code = chosen[corner.process]
        corner_rows.append([corner.name, *(fixed(at_corners[(corner.name, each)]) for each in trim.CODES),
                            f"{fixed(at_corners[(corner.name, code)])} (code {code})"])
    return f"""## Trim

The trim code is set on trim0 to trim2 and is held at every condition once chosen. The current of the starved stage is I = ({trim.BASE_UNITS} + code) Iu, so code 0 gives the longest falling delay and code 7 the shortest. `make trim CORNER=PROCESS VIEW=extracted` chooses the code at 27 C, VDDL 1.8 V and VDDH 5.0 V:

1. It measures the distortion D (gate low-pulse width minus input low-pulse width) of a 20 ns low pulse at codes 0 and 7.
2. It fits D = a + b/I through the two points, in the current of each code rather than in the code, because the starved delay is charge over current.
3. It rounds the current that nulls D to a code, and measures that code and its neighbours within 0 to 7.
4. It prints the best code and its residual. A best code of 0 or 7 whose residual is outside ±{trim.LIMIT_PS:g} ps is out of range, and the command fails.

The codes below come from the procedure applied to the recorded sweep at the trim condition.

{table(["Process", "D at code 0 (ps)", "D at code 7 (ps)", "Fitted a (ps)", "Chosen code", "Residual (ps)"], trim_rows)}

{sweeps["trim_sweep"].caption()}

Each corner holds the code of its process, so the distortion drifts from the residual with the corner's own conditions. The last column is the distortion at the held code.

{table(["Corner", *(f"D({code}) ps" for code in trim.CODES), "Trimmed (ps)"], corner_rows)}

{sweeps["distortion_codes"].caption()}

{figure_link("distortion_codes", "distortion of a 20 ns low pulse by trim code at each corner", "codes")}"""


def pulse_section(sweeps, corners):
    data = sweeps["pulse_width"].data

    def cell(corner, polarity):
        if (corner, polarity) not in data:
            return "not recorded"
        shortest, resolution, held = data[(corner, polarity)]
        shorter = "shorter ones dropped" if held == 0 else f"{plain(held)} shorter ones stuck"
        return f"{number(shortest)} ns (step {plain(resolution)} ns), {shorter}"

    return f"""## Narrow pulses

The specification's shortest pulse is 10 ns low. The plot shows that pulse at the four corners at trim code 0, with the 0.5 V and 90 % of VDDH levels that the rows pulse_10ns_low and pulse_10ns_high hold.

{figure_link("pulse_10ns", "gate and input during a 10 ns low pulse at each corner", "pulse_plot")} Extracted core, trim code 0.

The shortest input pulse, low and high, that the gate still follows to its rail, to within the search step, and what the shorter pulses of the search did. A dropped pulse leaves the gate at the input's level, and a stuck one leaves it at the pulse's rail after the input has returned:

{table(["Corner", "Low pulse", "High pulse"], by_corner(corners, ("low", "high"), cell))}

{sweeps["pulse_width"].caption()}{sweeps["pulse_width"].remarks("Gate held at", "Pulses that the search met on its way and that left the gate at a rail with the input back at the other:")}"""


def supply_section(sweeps, corners):
    steps, offsets = sweeps["step_survival"].data, sweeps["vssh_offset"].data
    columns = [(supply, edge) for supply in ("vddh", "vssh") for edge in EDGES_NS]

    def step_cell(corner, column):
        return bounded(*steps[(corner, *column)], "V") if (corner, *column) in steps else "not recorded"

    def offset_cell(corner, direction):
        return bounded(*offsets[(corner, direction)], "V") if (corner, direction) in offsets else "not recorded"

    return f"""## Supply steps and ground offset

The latch holds its state through a step on VDDH or on VSSH alone with the input static, and the rows supply_step_gate and supply_step_latch hold it for 0.5 V in 2 ns. The largest step that the latch survives with either edge:

{table(["Corner", *(f"{supply.upper()}, {edge:g} ns edge" for supply, edge in columns)], by_corner(corners, columns, step_cell))}

{sweeps["step_survival"].caption()}{sweeps["step_survival"].remarks("Failed:", "Searches that ended undecided, where the figure is the largest step that passed:")}

The pulsed pull-downs see their gate drive moved by any static offset of vssh. The largest offset, above and below vssl, at which the gate still follows the input:

{table(["Corner", "vssh above vssl", "vssh below vssl"], by_corner(corners, ("above", "below"), offset_cell))}

{sweeps["vssh_offset"].caption()} A "≥" figure is the end of the search, where no failure was found."""


def bias_section(sweeps, corners):
    data = sweeps["bias_open_delay"].data

    def cell(corner, column):
        return f"{number(data[(corner,)][column])} ns" if (corner,) in data else "not recorded"

    return f"""## Open bias pin

With nothing driving ibias the starved legs carry no current, and the bias-loss detector bypasses them so that the falling edge still passes unstarved. The row bias_open holds the function pattern in that state. The propagation delays with ibias open:

{table(["Corner", "tplh", "tphl"], by_corner(corners, (0, 1), cell))}

{sweeps["bias_open_delay"].caption()}"""


def duty_section(sweeps):
    data = sweeps["duty_tt"].data
    duties = sorted({duty for _, duty in data})
    rows = []
    for code in trim.CODES:
        changes = [(data[(code, duty)] - duty) / 100 * PERIOD_PS for duty in duties]
        rows.append([str(code), spread(min(changes), max(changes), lambda value: fixed(value, 0))])
    swept = ", ".join(f"{duty:.0f}" for duty in duties)
    return f"""## Duty transfer

`make duty` sweeps the input duty over {swept} % at 1 MHz at every trim code on the Verilog-A model at tt. The table gives the output high time minus the input high time over the sweep.

{table(["Code", "Output minus input high time (ps)"], rows)}

{sweeps["duty_tt"].caption()}

{figure_link("duty", "output duty against input duty for every trim code", "duty")}"""


def bond_wire_section(sweeps, corners):
    data = sweeps["bond_wire"].data

    def cell(corner, column):
        if (corner,) not in data:
            return "not recorded"
        values = data[(corner,)]
        if column == 0:
            largest, searched = values[0], values[1]
            if largest is None:
                return "none"
            return bounded(largest, searched, "nH")
        return f"{number(values[column])} V"

    columns = (0, 2, 3, 4, 5)
    return f"""## Supply bond wires

The driver's output current returns through the supply pins, so the bond wires move the die's supplies at every gate edge. The macro keeps the latch's vddh and vssh wiring apart from the driver's straps up to the pins. The table gives the largest inductance, the same on vddl, vssl, vddh, vssh and gate, at which the gate follows every edge of the function pattern and VDDH − VSSH on the die stays within the 5 V devices' 5.5 V, with 100 pF behind 0.2 ohm across each supply pair at the package. The other columns are the extremes on the die with 2 nH on every pin.

{table(["Corner", "Largest inductance", "VDDH − VSSH max", "VDDH − VSSH min", "VSSH max", "VSSH min"], by_corner(corners, columns, cell))}

{sweeps["bond_wire"].caption()} "none" marks a corner that failed at 0.5 nH, the start of the search, and a "≥" figure is the end of the search, where no failure was found."""


def counted(value, noun):
    return f"{plain(value)} {noun}" + ("" if value == 1 else "s")


def uvlo_section(corners, lockout, mismatch, bounce):
    def cell(corner, column):
        name, unit, digits = column
        return f"{number(lockout[name][corner], digits)} {unit}"

    columns = [("uvlo_assert", "V", 3), ("uvlo_release", "V", 3), ("uvlo_hysteresis", "V", 3),
               ("uvlo_filter", "ns", 3), ("uvlo_current", "uA", 2)]
    spread_rows = []
    for corner in UVLO_MISMATCH_CORNERS:
        samples = [mismatch[name][corner] for name in UVLO_MISMATCH_ROWS]
        spread_rows.append([corner, str(len(samples[0])), *(spread(min(each), max(each)) for each in samples)])
    steady, ramp, pattern = (bounce[name][UVLO_BOUNCE_CORNER] for name in UVLO_BOUNCE_ROWS)
    return f"""## Undervoltage lockout

The lockout compares the gate voltage of a long 5 V NMOS with the tap of a 9 Mohm poly divider under a PMOS diode, so it needs no reference. The NMOS runs near the current density at which its gate voltage holds over temperature, which keeps the assert within about 0.15 V from 0 to 85 C. Below the assert it holds the gate low through the driver's first stage, a NAND of the latch node and the lockout's output, while the latch keeps following the input. Above the release the gate takes the latch's state again. Shorting the divider's bottom segment while locked out gives the hysteresis. The assert waits for the comparator's slow pull-up and for a filter stage, and the release does not, so a dip of VDDH with 2 ns edges shorter than the longest ignored dip leaves the gate switching. Dips with 10 ns edges inside those widths take the gate low. The figures are those of the last `signoff run`, the thresholds on the extracted macro, and the longest ignored dip (from the corner's VDDH to 2.5 V) and the current on the extracted lockout alone.

{table(["Corner", "Assert", "Release", "Hysteresis", "Longest ignored dip (2 ns edges)", "Current at 5.5 V"], by_corner(corners, columns, cell))}

The mismatch rows run on the extracted lockout alone and give the least and greatest over the samples at each slow corner.

{table(["Corner", "Samples", "Assert (V)", "Release (V)", "Hysteresis (V)"], spread_rows)}

At {UVLO_BOUNCE_CORNER} with 2 nH on every supply pin and on the gate, the gate made {counted(steady, "edge")} with the input high and VDDH steady at 4.5 V, {counted(ramp, "edge")} on a ramp of VDDH from 2.5 V through the release, and missed {counted(pattern, "input edge")} of the PWM test pattern.

{figure_link("uvlo", "gate against a slow VDDH sweep at each corner", "uvlo_plot")} Extracted macro, input high. The plot's runs take the kit's process corners with typical resistors and capacitors, so its thresholds differ from the table's by up to 0.11 V."""


def layout_section(area):
    return f"""## Layout

The core, the driver, the lockout and the top cell are each drawn by one Magic Tcl script from the kit's device generators. The set and reset paths are mirrored about the latch's axis, and the output pair is drawn in finger groups with its gate bus fed from both ends. The lockout's divider is three snake resistors of 2 kohm/sq poly side by side, with a dummy finger at each end. The 5 V NMOS of every block sit in isolated p-wells on vssh inside deep n-well, so vssh and vssl stay separate nets. The macro covers {plain(round(area))} um2 (`signoff run signoff/macro.toml`).

{figure_link("layout", "layout of the whole macro, core, driver and lockout marked", "doc/plots/layout.png")}"""


# BUILD

def check_plots(folder):
    for name in SHOWN_PLOTS:
        path = Path(folder) / f"{name}.png"
        try:
            head = path.read_bytes()[:len(PNG_SIGNATURE)]
        except OSError as error:
            raise DatasheetError(f"{path} is missing ({error.strerror}), and the datasheet shows it") from error
        if head != PNG_SIGNATURE:
            raise DatasheetError(f"{path} is not a PNG file")


def delay_plot(rows, delays):
    labels = {"delay_rise": "delay limit", "rise_time": "rise and fall time limit"}
    limits = {f"{labels[row.name]}, {row.maximum:g} ns": row.maximum for row in rows
              if row.name in labels and isinstance(row.maximum, (int, float))}
    if len(limits) != len(labels):
        raise DatasheetError("delay_rise or rise_time has no max to draw in the delay plot")
    return {f"{label} ({name})": delays[name] for name, label in DELAY_ROWS.items()}, limits


def build(macro_config, drawn_configs, signoff_folder, pending, results, plots_folder, root=ROOT):
    """drawn_configs maps each configuration of DRAWN to its file."""
    corners, macro_rows = load_configuration(macro_config, root)
    configurations = {MACRO: macro_rows}
    for name in DRAWN:
        configurations[name] = load_configuration(drawn_configs[name], root)[1]
    runs = [Run(name, verdict(Path(signoff_folder) / name / "report.json", name),
                signoff_table(Path(signoff_folder) / name / "spec" / "table.md", name, rows))
            for name, rows in configurations.items()]
    area = macro_area(Path(signoff_folder) / "macro" / "report.json", "macro")

    spec = Path(signoff_folder) / MACRO / "spec"
    values = signoff_values(spec / "values.csv")
    delays = pick(values, spec / "values.csv", DELAY_ROWS, corners)
    agreement = pick(values, spec / "values.csv", MODEL_ROWS, corners)
    lockout = pick(values, spec / "values.csv", UVLO_ROWS, corners)
    lockout_values = Path(signoff_folder) / "uvlo" / "spec" / "values.csv"
    mismatch = pick_samples(signoff_values(lockout_values), lockout_values, UVLO_MISMATCH_ROWS,
                            named_corners(corners, UVLO_MISMATCH_CORNERS))
    bounce = pick(values, spec / "values.csv", UVLO_BOUNCE_ROWS, named_corners(corners, [UVLO_BOUNCE_CORNER]))
    fitted = {corner.name: printed_figures(spec / "model" / corner.name / "command.log",
                                           [*MODEL_PARAMETERS, *MODEL_DISTORTIONS]) for corner in corners}
    try:
        sweeps = recorded_sweeps(results, corners)
    except RecordError as error:
        raise DatasheetError(str(error)) from error
    check_plots(plots_folder)

    text = "\n\n".join([
        "<!-- Generated by gatedriver/datasheet.py through make datasheet (python3 -m gatedriver.datasheet). Edits are lost on the next build. -->",
        description(),
        conditions_section(corners),
        ports_section(),
        results_section(runs, pending_items(pending)),
        model_section(corners, fitted, agreement),
        trim_section(sweeps, corners),
        pulse_section(sweeps, corners),
        supply_section(sweeps, corners),
        bias_section(sweeps, corners),
        duty_section(sweeps),
        bond_wire_section(sweeps, corners),
        uvlo_section(corners, lockout, mismatch, bounce),
        layout_section(area),
    ]) + "\n"
    return text, ([corner.name for corner in corners], *delay_plot(macro_rows, delays))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gatedriver.datasheet")
    parser.add_argument("--macro-config", type=Path, default=ROOT / "signoff" / "bondpadgatedriver.toml")
    for name, (_, _, option) in DRAWN.items():
        parser.add_argument(f"--{option}-config", dest=name, type=Path, default=ROOT / "signoff" / f"{name}.toml")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff", help="what signoff run left")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--results", type=Path, default=ROOT / "doc" / "results")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        drawn = {name: getattr(args, name) for name in DRAWN}
        text, (corners, series, limits) = build(args.macro_config, drawn, args.signoff, args.pending,
                                                args.results, args.plots)
        plots.delay_corners(corners, series, limits, args.plots / "delay_corners.png",
                            "Delay and edge times at trim code 0, extracted macro (last signoff run)")
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        print("error: no datasheet written", file=sys.stderr)
        return 1
    print(f"wrote {args.output} and {args.plots / 'delay_corners.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
