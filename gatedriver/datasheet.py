import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gatedriver import plots, records, trim
from gatedriver.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet.md"
RESULTS = ROOT / "doc" / "results"
PLOTS = ROOT / "doc" / "plots"

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_FIGURES = ("model.delay_error_pct", "model.d_error_ps")
DELAY_ROWS = {"delay_rise": "tplh", "delay_fall": "tphl", "rise_time": "rise", "fall_time": "fall"}
SHOWN_PLOTS = ("distortion_codes", "pulse_10ns", "duty", "layout")  # made by other targets
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MINUS = "\u2212"

IBIAS_UA = 10
LOAD = "1 pF pad estimate, then 5 ohm in series with 10 pF (the switch gate)"


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Configuration:
    name: str
    path: Path
    values: Path
    netlists: tuple[str, ...]  # what signoff writes in the netlist column of this configuration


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
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    corners: tuple[str, ...]
    samples: int
    about: str
    configuration: str


@dataclass(frozen=True)
class Result:
    row: Row
    values: tuple[tuple[str, float], ...]
    worst: tuple[str, float]
    status: str
    source: str


def configurations(root=ROOT):
    # Signoff labels the macro's rows "schematic" because its driver stays a schematic, although
    # the core in that run is the extraction. The core's own run labels its rows "layout".
    return [
        Configuration("bondpadgatedriver", root / "signoff" / "bondpadgatedriver.toml",
                      root / "build" / "signoff" / "bondpadgatedriver" / "spec" / "values.csv", ("schematic", "configured")),
        Configuration("core", root / "signoff" / "core.toml",
                      root / "build" / "signoff" / "core" / "spec" / "values.csv", ("layout",)),
    ]


# CONFIGURATIONS

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from error


def _limit(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} {value!r} is not a finite number")
    return float(value)


def _corner(entry, path):
    try:
        return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddh"]),
                      float(entry["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: corner {entry.get('name', '?')} lacks a name, process, vdd, vddh or temp ({error!r})") from error


def _row(entry, configuration, corner_names, path):
    name = entry.get("name")
    where = f"{path}: row {name}"
    if not isinstance(name, str) or not isinstance(entry.get("figure"), str):
        raise DatasheetError(f"{path}: a [[spec]] entry lacks its name or figure")
    corners = tuple(entry.get("corners", ()))
    unknown = [corner for corner in corners if corner not in corner_names]
    if unknown:
        raise DatasheetError(f"{where}: unknown corners {', '.join(map(str, unknown))}")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise DatasheetError(f"{where}: samples {samples!r} is not a whole number")
    return Row(name, entry["figure"], _limit(entry, "min", where), _limit(entry, "max", where),
               str(entry.get("unit", "")), bool(entry.get("stretch", False)), corners, samples,
               str(entry.get("about", name)), configuration)


def load_configuration(configuration, root=ROOT):
    data = load_toml(configuration.path)
    includes = data.get("include", [])
    parts = [load_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)] + [data]
    corners = [_corner(entry, configuration.path) for part in parts for entry in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{configuration.path}: no [[corner]] entries")
    names = {corner.name for corner in corners}
    rows = [_row(entry, configuration.name, names, configuration.path) for part in parts for entry in part.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{configuration.path}: no [[spec]] rows")
    return corners, rows


# SIGNOFF FIGURES

def load_values(configuration):
    path = configuration.values
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make check first, which leaves the figures of the last signoff run there")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")

    values = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path}:{number}: empty row or where")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in configuration.netlists:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r}, expected {' or '.join(configuration.netlists)} "
                                 f"for the {configuration.name} configuration")
        entries = values.setdefault(row, {})
        if where in entries:
            raise DatasheetError(f"{path}:{number}: {row} at {where} appears twice")
        entries[where] = (value, unit)
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def places(row, corners):
    names = list(row.corners) or ([corner.name for corner in corners if corner.process == "tt"][:1] if row.samples
                                  else [corner.name for corner in corners])
    if row.samples:
        return [f"{name} sample {index}" for name in names for index in range(1, row.samples + 1)]
    return names


def worst(values, minimum=None, maximum=None):
    # The first of equal values wins, so ties go to the earlier corner.
    if not values:
        raise DatasheetError("no values to pick the worst from")
    if minimum is None and maximum is None:
        def badness(value): return abs(value)
    elif minimum is None:
        def badness(value): return value
    elif maximum is None:
        def badness(value): return -value
    else:
        def badness(value): return -min(maximum - value, value - minimum)
    return max(values, key=lambda item: badness(item[1]))


def within(row, value):
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


def status(row, values):
    if row.minimum is None and row.maximum is None:
        return "reported"
    word = "met" if all(within(row, value) for _, value in values) else "missed"
    return f"{word} (stretch)" if row.stretch else word


def source(row):
    return "model, signoff run" if row.figure.startswith("model.") else "extracted core, signoff run"


def judge(row, corners, figures, path):
    if row.name not in figures:
        raise DatasheetError(f"{path}: no figures for row {row.name}; run make check once its bench exists")
    found = figures[row.name]
    expected = places(row, corners)
    missing = [where for where in expected if where not in found]
    extra = [where for where in found if where not in expected]
    if missing or extra:
        raise DatasheetError(f"{path}: row {row.name} has no figure at {', '.join(missing) or '-'} "
                             f"and unexpected ones at {', '.join(extra) or '-'}")
    units = {unit for _, unit in found.values()}
    if units != {row.unit}:
        raise DatasheetError(f"{path}: row {row.name} is in {', '.join(sorted(units))}, its configuration says {row.unit!r}")
    values = tuple((where, found[where][0]) for where in expected)
    return Result(row, values, worst(values, row.minimum, row.maximum), status(row, values), source(row))


def signoff_results(configurations_, root=ROOT):
    corners, results, seen = None, [], set()
    for configuration in configurations_:
        own_corners, rows = load_configuration(configuration, root)
        corners = corners or own_corners
        figures = load_values(configuration)
        for row in rows:
            if row.name in seen:
                raise DatasheetError(f"{configuration.path}: row {row.name} is defined twice")
            seen.add(row.name)
            results.append(judge(row, own_corners, figures, configuration.values))
        unknown = sorted(set(figures) - {row.name for row in rows})
        if unknown:
            raise DatasheetError(f"{configuration.values}: rows {', '.join(unknown)} are in no row of {configuration.path}; "
                                 "the figures are older or newer than the configuration")
    held = {result.row.figure for result in results}
    for figure in MODEL_FIGURES:
        if figure not in held:
            raise DatasheetError(f"no row of the configurations holds the model's figure {figure}; "
                                 "the datasheet needs the model bench's rows")
    return corners, results


# RECORDED SWEEPS

RECORDED = {  # file stem: columns, the view its '#' lines must name
    "distortion_codes": (("corner", "code", "distortion_ps"), "extracted"),
    "trim_sweep": (("process", "code", "distortion_ps"), "extracted"),
    "vssh_offset": (("corner", "direction", "largest_offset_v", "searched_to_v"), "extracted"),
    "step_survival": (("corner", "supply", "edge_ns", "largest_step_v", "searched_to_v"), "extracted"),
    "pulse_width": (("corner", "polarity", "shortest_ns", "resolution_ns"), "extracted"),
    "bias_open_delay": (("corner", "tplh_ns", "tphl_ns"), "extracted"),
    "duty_tt": (("code", "input_duty_pct", "output_duty_pct"), "model"),
}
CODE_TEXT = [str(code) for code in trim.CODES]
EDGES_NS = (2.0, 0.2)


@dataclass(frozen=True)
class Sweep:
    record: records.Record
    data: dict

    def source(self):
        view = "model" if RECORDED[self.record.path.stem][1] == "model" else "extracted core"
        return f"{view}, make {self.record.target}"

    def caption(self):
        return f"Source: {self.source()}, run on {self.record.date}."


def _keyed(record, data, line, key, *values):
    if key in data:
        raise RecordError(f"{record.path}:{line}: {', '.join(map(str, key))} appears twice")
    data[key] = values[0] if len(values) == 1 else values


def _parse(record, corner_names, processes):
    stem = record.path.stem
    data = {}
    for line, fields in record.rows:
        def number(column):
            return record.number(line, fields, column)

        def choice(column, allowed):
            return record.choice(line, fields, column, allowed)

        if stem == "distortion_codes":
            key = (choice("corner", corner_names), int(choice("code", CODE_TEXT)))
            _keyed(record, data, line, key, number("distortion_ps"))
        elif stem == "trim_sweep":
            key = (choice("process", processes), int(choice("code", CODE_TEXT)))
            _keyed(record, data, line, key, number("distortion_ps"))
        elif stem == "vssh_offset":
            key = (choice("corner", corner_names), choice("direction", ("above", "below")))
            _keyed(record, data, line, key, number("largest_offset_v"), number("searched_to_v"))
        elif stem == "step_survival":
            edge = number("edge_ns")
            matches = [known for known in EDGES_NS if math.isclose(edge, known)]
            if not matches:
                raise RecordError(f"{record.path}:{line}: edge_ns {edge:g} is not one of {', '.join(map(str, EDGES_NS))}")
            key = (choice("corner", corner_names), choice("supply", ("vddh", "vssh")), matches[0])
            _keyed(record, data, line, key, number("largest_step_v"), number("searched_to_v"))
        elif stem == "pulse_width":
            key = (choice("corner", corner_names), choice("polarity", ("low", "high")))
            shortest, resolution = number("shortest_ns"), number("resolution_ns")
            if shortest <= 0 or resolution <= 0:
                raise RecordError(f"{record.path}:{line}: pulse width and resolution must be positive")
            _keyed(record, data, line, key, shortest, resolution)
        elif stem == "bias_open_delay":
            key = (choice("corner", corner_names),)
            _keyed(record, data, line, key, number("tplh_ns"), number("tphl_ns"))
        elif stem == "duty_tt":
            duty_in, duty_out = number("input_duty_pct"), number("output_duty_pct")
            if not (0 < duty_in <= 100 and 0 <= duty_out <= 100):
                raise RecordError(f"{record.path}:{line}: a duty outside 0 to 100 %")
            key = (int(choice("code", CODE_TEXT)), duty_in)
            _keyed(record, data, line, key, duty_out)
    return data


def _complete(record, data, corner_names, processes):
    stem = record.path.stem
    if stem == "distortion_codes":
        missing = [f"{corner} code {code}" for corner in corner_names for code in trim.CODES if (corner, code) not in data]
    elif stem == "trim_sweep":
        missing = [f"{process} code {code}" for process in processes for code in trim.CODES if (process, code) not in data]
    elif stem == "duty_tt":
        inputs = {code: sorted(duty for other, duty in data if other == code) for code in trim.CODES}
        missing = [f"code {code}" for code, duties in inputs.items() if len(duties) < 2]
        if not missing and len({tuple(duties) for duties in inputs.values()}) != 1:
            raise RecordError(f"{record.path}: the codes were swept over different input duties")
    else:
        return
    if missing:
        raise RecordError(f"{record.path}: no data for {', '.join(missing)}")


def recorded_sweeps(folder, corners):
    corner_names = tuple(corner.name for corner in corners)
    processes = tuple(dict.fromkeys(corner.process for corner in corners))
    sweeps = {}
    for stem, (columns, view) in RECORDED.items():
        record = records.read(Path(folder) / f"{stem}.csv", columns)
        if not record.says(view):
            raise RecordError(f"{record.path}: the '#' lines do not say that it comes from the {view} "
                              f"{'core' if view == 'extracted' else ''}".rstrip())
        data = _parse(record, corner_names, processes)
        _complete(record, data, corner_names, processes)
        sweeps[stem] = Sweep(record, data)
    return sweeps


def chosen_codes(sweep, processes):
    chosen = {}
    for process in processes:
        measured = {code: sweep.data[(process, code)] for code in trim.CODES}
        try:
            chosen[process] = (trim.search(lambda code: measured[code]), True)
        except trim.TrimOutOfRange as error:
            chosen[process] = (error.result, False)
    return chosen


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


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    low, high = row.minimum, row.maximum
    if low is None and high is None:
        return "none, reported"
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}".replace("-", MINUS)
    if high is not None:
        return f"at most {high:g}{unit}".replace("-", MINUS)
    return f"at least {low:g}{unit}".replace("-", MINUS)


def place_text(result):
    values = [value for _, value in result.values]
    if len(values) > 1 and len(set(values)) == 1:
        return "every sample" if result.row.samples else "every corner"
    return result.worst[0]


def range_text(result):
    values = [value for _, value in result.values]
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_link(name, alt, made_by):
    return f"![{alt}](plots/{name}.png)\n\ndoc/plots/{name}.png, made by `make {made_by}`."


# SECTIONS

def description():
    return """# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that level-shifts the 1.8 V PWM of a boost converter and drives the gate of its off-chip switch to VDDH (5 V). The level shift is pulse-triggered. Each input edge becomes a short set or reset pulse that flips a cross-coupled 5 V PMOS latch, and weak pull-downs driven by the input's static level set the latch at power-up and hold its low node. A tapered inverter driver follows the latch. The falling edge of the input passes through a current-starved stage whose 3-bit trim, chosen once in production, cancels the skew between the rising and the falling delay.

The core (trim_delay, edge_detector and level_shifter) is drawn in Magic and extracted. The driver stays a schematic with its estimated wire load. Every figure below names its source: "extracted core" is a simulation in ngspice of the extracted core with the schematic driver, and "model" is the Verilog-A model. Signoff labels the macro's rows "schematic", because the driver is a schematic, although the core in those runs is the extraction."""


def conditions_section(corners):
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    if typical is None:
        raise DatasheetError("the configuration has no typical (tt) corner")

    def span(attribute):
        values = [getattr(corner, attribute) for corner in corners]
        return min(values), getattr(typical, attribute), max(values)

    rows = []
    for label, attribute, unit in (("VDDL (vddl to vssl)", "vddl", "V"), ("VDDH (vddh to vssh)", "vddh", "V"),
                                   ("Temperature", "temp", "C")):
        low, typ, high = span(attribute)
        show = volts if unit == "V" else plain
        rows.append([label, show(low), show(typ), show(high), unit])
    rows.append(["Bias current into ibias", "", f"{IBIAS_UA:g}", "", "uA"])
    rows.append(["vssh against vssl, while switching", "", "0", "", "V"])
    corner_rows = [[corner.name, corner.process, volts(corner.vddl), volts(corner.vddh), plain(corner.temp)]
                   for corner in corners]
    return f"""## Operating conditions

{table(["Parameter", "Min", "Typ", "Max", "Unit"], rows)}

The gate drives a {LOAD}. Every bench drives in through a sky130_fd_sc_hd__buf_2 fed with 100 ps edges, and times are taken at 50 % of the swing on in and at the 10 pF capacitor. Switching is specified with the two grounds together. The latch must only hold its state while vssh steps against vssl with the input static.

The figures are simulated at four corners:

{table(["Corner", "Process", "VDDL (V)", "VDDH (V)", "Temperature (C)"], corner_rows)}"""


PORTS = [
    ["in", "input", "VDDL", "gates of nfet_01v8 and pfet_01v8", "PWM, high turns the switch on"],
    ["trim0, trim1, trim2", "input", "VDDL", "gates of nfet_01v8", "static trim code, trim0 is the LSB"],
    ["ibias", "input", "VDDL", "drain and gate of a diode-connected nfet_01v8", f"{IBIAS_UA} uA into the pin; open turns on the bias-loss bypass"],
    ["gate", "output", "VDDH", "drains of nfet_g5v0d10v5 and pfet_g5v0d10v5", "to the bond pad and the switch gate, follows in"],
    ["vddl", "supply", "VDDL", "pfet_01v8 sources and n-wells, gate of the monitor's nfet_g5v0d10v5", "input-side supply"],
    ["vssl", "supply", "VDDL", "nfet_01v8 sources, the substrate, the monitor's nfet_g5v0d10v5", "input-side ground"],
    ["vddh", "supply", "VDDH", "pfet_g5v0d10v5 sources and n-wells, the deep n-well ring", "gate-drive supply"],
    ["vssh", "supply", "VDDH", "nfet_g5v0d10v5 sources and the isolated p-well", "gate-drive ground"],
]


def ports_section():
    return f"""## Ports

{table(["Port", "Direction", "Domain", "Devices on the pin", "Description"], PORTS)}

The 1.8 V side uses nfet_01v8 and pfet_01v8, and the 5 V side uses the g5v0d10v5 devices. No document of the project gives absolute maximum ratings, so none are stated here. A pin must stay within the operating range of its device class. The VDDL monitor senses vddl against vssl through a 5 V NMOS, which is the only g5v0d10v5 device on the VDDL pins."""


def results_section(results):
    rows = [[f"`{result.row.name}`", result.row.about, limit_text(result.row), quantity(result.worst[1], result.row.unit),
             place_text(result), range_text(result), result.status, result.source] for result in results]
    missed = [result for result in results if result.status.startswith("missed")]
    notes = []
    for result in missed:
        kind = "a stretch row, which gates nothing" if result.row.stretch else "a binding row"
        missed_at = ", ".join(f"{where} ({quantity(value, result.row.unit)})" for where, value in result.values
                              if not within(result.row, value))
        notes.append(f"- `{result.row.name}`, {kind}, is missed at {missed_at}.")
    missed_text = "\n".join(notes) if notes else "Every row with a limit is met."
    return f"""## Results

Each row is judged at every corner that it names, and the mismatch rows at each of their samples. Worst is the value with the least margin to the limit (the largest magnitude for a row without one), At is where it occurs, and Range spans every corner or sample of the row.

{table(["Row", "Figure", "Limit", "Worst", "At", "Range", "Status", "Source"], rows)}

{missed_text}

{figure_link("delay_corners", "delay and edge times at each corner", "datasheet")} It shows the rows delay_rise, delay_fall, rise_time and fall_time of the signoff run, extracted core."""


def trim_section(sweeps, corners):
    processes = tuple(dict.fromkeys(corner.process for corner in corners))
    trims = chosen_codes(sweeps["trim_sweep"], processes)
    trim_rows = []
    for process, (result, in_range) in trims.items():
        trim_rows.append([process, fixed(result.measured[0]), fixed(result.measured[7]), fixed(result.a),
                          str(result.code) if in_range else f"{result.code}, out of range", fixed(result.residual_ps)])
    codes = sweeps["distortion_codes"].data
    corner_rows = []
    for corner in corners:
        code = trims[corner.process][0].code
        corner_rows.append([corner.name, *(fixed(codes[(corner.name, each)]) for each in trim.CODES),
                            f"{fixed(codes[(corner.name, code)])} (code {code})"])
    return f"""## Trim

The trim code is set on trim0 to trim2 and is held at every condition once chosen. The current of the starved stage is I = ({trim.BASE_UNITS} + code) Iu, so code 0 gives the longest falling delay and code 7 the shortest. `make trim CORNER=PROCESS VIEW=extracted` chooses the code at 27 C, VDDL 1.8 V and VDDH 5.0 V:

1. It measures the distortion D (gate low-pulse width minus input low-pulse width) of a 20 ns low pulse at codes 0 and 7.
2. It fits D = a + b/I through the two points, in the current of each code rather than in the code, because the starved delay is charge over current.
3. It rounds the current that nulls D to a code, and measures that code and its neighbours within 0 to 7.
4. It prints the best code and its residual. A best code of 0 or 7 whose residual is outside ±{trim.LIMIT_PS:g} ps is out of range, and the command fails.

The codes below come from the recorded sweep at the trim condition, with the procedure above applied to its values.

{table(["Process", "D at code 0 (ps)", "D at code 7 (ps)", "Fitted a (ps)", "Chosen code", "Residual (ps)"], trim_rows)}

{sweeps["trim_sweep"].caption()}

At each corner the code of its process is held, so the distortion drifts from the residual by the corner's own conditions. The last column is the distortion at the held code.

{table(["Corner", *(f"D({code}) ps" for code in trim.CODES), "Trimmed (ps)"], corner_rows)}

{sweeps["distortion_codes"].caption()}

{figure_link("distortion_codes", "distortion of a 20 ns low pulse by trim code at each corner", "codes")}"""


def by_corner(corners, columns, cell):
    return [[corner.name, *(cell(corner.name, column) for column in columns)] for corner in corners]


def bounded(value, limit, unit):
    # A search that found no failure reports its own limit, so the figure is a lower bound.
    if abs(value) >= abs(limit):
        return f"≥ {plain(abs(limit))} {unit}, no failure found"
    return quantity(value, unit)


def pulse_section(sweeps, corners):
    data = sweeps["pulse_width"].data

    def cell(corner, polarity):
        if (corner, polarity) not in data:
            return "not recorded"
        shortest, resolution = data[(corner, polarity)]
        return f"{number(shortest)} ns (step {plain(resolution)} ns)"

    return f"""## Narrow pulses

The specification's shortest pulse is 10 ns low. The plot shows that pulse at the four corners at trim code 0, with the 0.5 V and 90 % of VDDH levels that the rows pulse_10ns_low and pulse_10ns_high hold.

{figure_link("pulse_10ns", "gate and input during a 10 ns low pulse at each corner", "pulse_plot")} Extracted core, trim code 0.

The shortest input pulse, low and high, that the gate still follows to its rail, to within the search step:

{table(["Corner", "Low pulse", "High pulse"], by_corner(corners, ("low", "high"), cell))}

{sweeps["pulse_width"].caption()}"""


def supply_section(sweeps, corners):
    steps = sweeps["step_survival"].data
    offsets = sweeps["vssh_offset"].data
    step_columns = [(supply, edge) for supply in ("vddh", "vssh") for edge in EDGES_NS]

    def step_cell(corner, column):
        key = (corner, *column)
        return bounded(*steps[key], "V") if key in steps else "not recorded"

    def offset_cell(corner, direction):
        key = (corner, direction)
        return bounded(*offsets[key], "V") if key in offsets else "not recorded"

    headers = [f"{supply.upper()}, {edge:g} ns edge" for supply, edge in step_columns]
    return f"""## Supply steps and ground offset

The latch holds its state through a step on VDDH or on VSSH alone with the input static, and the specification's rows hold it for 0.5 V in 2 ns (supply_step_gate and supply_step_latch). The largest step that the latch survives with either edge:

{table(["Corner", *headers], by_corner(corners, step_columns, step_cell))}

{sweeps["step_survival"].caption()}

Switching is specified with vssh at vssl. The pulsed pull-downs see their gate drive moved by any static offset of vssh, so the largest offset, above and below vssl, at which the gate still follows the input is:

{table(["Corner", "vssh above vssl", "vssh below vssl"], by_corner(corners, ("above", "below"), offset_cell))}

{sweeps["vssh_offset"].caption()} A "≥" figure is the end of the search, where no failure was found."""


def bias_section(sweeps, corners):
    data = sweeps["bias_open_delay"].data

    def cell(corner, column):
        if (corner,) not in data:
            return "not recorded"
        return quantity(data[(corner,)][column], "ns")

    return f"""## Open bias pin

With nothing driving ibias the starved legs carry no current, and the bias-loss detector bypasses them so that the falling edge still passes unstarved. The row bias_open holds the function pattern in that state. The propagation delays with ibias open:

{table(["Corner", "tplh", "tphl"], by_corner(corners, (0, 1), cell))}

{sweeps["bias_open_delay"].caption()}"""


def duty_section(sweeps):
    data = sweeps["duty_tt"].data
    inputs = sorted({duty for _, duty in data})
    low, high = inputs[0], inputs[-1]
    rows = []
    for code in trim.CODES:
        errors = [data[(code, duty)] - duty for duty in inputs]
        rows.append([str(code), fixed(data[(code, low)], 2), fixed(data[(code, high)], 2),
                     number(max(errors, key=abs))])
    return f"""## Duty cycle

The Verilog-A model takes the input duty from {plain(low)} to {plain(high)} % at 1 MHz at every trim code at tt. The largest error is the output duty minus the input duty with the greatest magnitude over the sweep.

{table(["Code", f"Output at {plain(low)} % in (%)", f"Output at {plain(high)} % in (%)", "Largest error (points)"], rows)}

{sweeps["duty_tt"].caption()}

{figure_link("duty", "output duty against input duty for every trim code", "duty")}"""


def layout_section():
    return f"""## Layout

The core is drawn by one Magic Tcl script from the kit's device generators, with the set and reset paths mirrored about the latch's axis. The 5 V NMOS sit in an isolated p-well on vssh inside deep n-well, so vssh and vssl stay separate nets.

{figure_link("layout", "layout of the core", "doc/plots/layout.png")}"""


def render(corners, results, sweeps):
    sections = [
        "<!-- Generated by gatedriver/datasheet.py through make datasheet (python3 -m gatedriver.datasheet). Edits are lost on the next build. -->",
        description(),
        conditions_section(corners),
        ports_section(),
        results_section(results),
        trim_section(sweeps, corners),
        pulse_section(sweeps, corners),
        supply_section(sweeps, corners),
        bias_section(sweeps, corners),
        duty_section(sweeps),
        layout_section(),
    ]
    return "\n\n".join(sections) + "\n"


# BUILD

def check_plots(folder):
    for name in SHOWN_PLOTS:
        path = Path(folder) / f"{name}.png"
        try:
            head = path.read_bytes()[:len(PNG_SIGNATURE)]
        except OSError as error:
            raise DatasheetError(f"{path} is missing ({error.strerror}); the datasheet shows it") from error
        if head != PNG_SIGNATURE:
            raise DatasheetError(f"{path} is not a PNG file")


def delay_series(results, corners):
    by_name = {result.row.name: result for result in results}
    missing = [name for name in DELAY_ROWS if name not in by_name]
    if missing:
        raise DatasheetError(f"no rows {', '.join(missing)} for the delay plot")
    names = [corner.name for corner in corners]
    series = {}
    for name, label in DELAY_ROWS.items():
        values = dict(by_name[name].values)
        if set(values) != set(names):
            raise DatasheetError(f"row {name} is not measured at exactly the corners {', '.join(names)}")
        series[f"{label} ({name})"] = values
    limits = {f"delay limit, {by_name['delay_rise'].row.maximum:g} ns": by_name["delay_rise"].row.maximum,
              f"rise and fall time limit, {by_name['rise_time'].row.maximum:g} ns": by_name["rise_time"].row.maximum}
    return names, series, limits


def build(configurations_, results_folder, plots_folder, root=ROOT):
    corners, results = signoff_results(configurations_, root)
    try:
        sweeps = recorded_sweeps(results_folder, corners)
    except RecordError as error:
        raise DatasheetError(str(error)) from error
    check_plots(plots_folder)
    return render(corners, results, sweeps), delay_series(results, corners)


def main(argv):
    defaults = configurations()
    parser = argparse.ArgumentParser(prog="python3 -m gatedriver.datasheet")
    parser.add_argument("--macro-config", type=Path, default=defaults[0].path)
    parser.add_argument("--macro-values", type=Path, default=defaults[0].values)
    parser.add_argument("--core-config", type=Path, default=defaults[1].path)
    parser.add_argument("--core-values", type=Path, default=defaults[1].values)
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    chosen = [
        Configuration(defaults[0].name, args.macro_config, args.macro_values, defaults[0].netlists),
        Configuration(defaults[1].name, args.core_config, args.core_values, defaults[1].netlists),
    ]
    try:
        text, (corners, series, limits) = build(chosen, args.results, args.plots)
        plots.delay_corners(corners, series, limits, args.plots / "delay_corners.png",
                            "Delay and edge times at trim code 0, extracted core (signoff run)")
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
