import argparse
import dataclasses
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from gatedriver import figures, trim, waveform
from gatedriver.sim import ROOT, Condition, SimulationError, limit_simulations, run, run_many

NOMINAL_VDD = 1.8
NOMINAL_VDDH = 5.0
TRIM_TEMP = 27.0
UNTRIMMED_CODE = 4
CONFIG = ROOT / "signoff" / "bondpadgatedriver.toml"
SIMULTANEOUS_RUNS = 4

# Crossings of the specification's ranges that the four signoff corners leave out. The
# supply pairs are the two worst for a ratioed latch: weak pull-down drive against a strong
# PMOS, and strong drive against a weak PMOS.
CROSSINGS = (
    *(Condition(process, vdd, vddh, temp)
      for process in ("sf", "fs")
      for vdd, vddh in ((1.62, 5.5), (1.98, 4.5))
      for temp in (0.0, 85.0)),
    Condition("ff", 1.98, 4.5, 85.0),
    Condition("ss", 1.62, 4.5, 0.0),
    Condition("ss", 1.62, 4.5, 85.0),
)
CROSSING_BENCHES = ("delay", "short_pulse", "supply_step", "powerup", "function", "bias_open")

MISMATCH_CORNERS = {
    "ss_hot": Condition("ss", 1.62, 4.5, 85.0),
    "ss_cold": Condition("ss", 1.62, 5.5, 0.0),
}
MISMATCH_SEEDS = range(1, 21)


def bits(code):
    return {f"bit{index}": (code >> index) & 1 for index in range(3)}


# DISTORTION AND TRIM BY SIMULATION

class Distortion:
    def __init__(self, condition, folder):
        self.condition = condition
        self.folder = Path(folder)
        self.values = {}

    def fetch(self, codes):
        codes = [code for code in dict.fromkeys(codes) if code in trim.CODES and code not in self.values]
        jobs = [lambda code=code: (code, self.simulate(code)) for code in codes]
        self.values.update(run_many(jobs, workers=len(codes) or 1))

    def simulate(self, code):
        folder = self.folder / f"{self.condition.label()}_code{code}"
        trace = run("distortion", self.condition, folder, bits(code))
        return figures.distortion_ps(waveform.load(trace))

    def __call__(self, code):
        self.fetch([code])
        return self.values[code]


def trim_condition(process, view="schematic"):
    return Condition(process, NOMINAL_VDD, NOMINAL_VDDH, TRIM_TEMP, view)


def production_trim(measure):
    # Codes 0 and 7 first, then the nulling code and its neighbours, each group run
    # side by side. trim.search then repeats the procedure on the cached values.
    measure.fetch([0, 7])
    a, b = trim.fit(measure.values[0], measure.values[7])
    center = trim.nulling_code(a, b)
    measure.fetch([center - 1, center, center + 1])
    return trim.search(measure)


# LIMITS

def binding_rows(config=CONFIG):
    # Rows held at every corner on one run each. Stretch rows, rows of named corners and
    # mismatch rows do not apply to a single crossing.
    data = tomllib.loads(Path(config).read_text())
    includes = data.get("include", [])
    rows = list(data.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return [row for row in rows
            if not row.get("stretch") and "corners" not in row and "samples" not in row
            and ("min" in row or "max" in row)]


def judge(figure, value, rows):
    verdicts = []
    for row in rows:
        if row["figure"] != figure:
            continue
        met = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
        verdicts.append((row["name"], met, bound(row)))
    return verdicts


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def status_text(verdicts, value):
    parts = []
    for name, met, limit in verdicts:
        parts.append(f"{name} met" if met else f"**{name} missed ({value:.4g}, {limit})**")
    return ", ".join(parts) or "no binding row"


# CROSSINGS

def crossing_figures(bench, condition, folder):
    trace = run(bench, condition, Path(folder) / f"{condition.label()}_{bench}")
    return figures.BENCHES[bench](waveform.load(trace))


def crossings_table(results, rows):
    lines = ["| Bench | Condition | Figures | Rows |", "|---|---|---|---|"]
    failures = misses = 0
    for (bench, condition), outcome in results.items():
        label = condition.label()
        if isinstance(outcome, Exception):
            failures += 1
            lines.append(f"| {bench} | {label} | | **simulation failed: {outcome}** |")
            continue
        values = ", ".join(f"{name} {value:.4g}" for name, value in outcome.items())
        verdicts = []
        for name, value in outcome.items():
            figure_verdicts = judge(f"{bench}.{name}", value, rows)
            misses += sum(not met for _, met, _ in figure_verdicts)
            if figure_verdicts:
                verdicts.append(status_text(figure_verdicts, value))
        lines.append(f"| {bench} | {label} | {values} | {', '.join(verdicts) or 'no binding row'} |")
    return "\n".join(lines), failures, misses


def corners_command(args):
    limit_simulations(args.jobs)
    rows = binding_rows()
    conditions = [dataclasses.replace(condition, view=args.view) for condition in CROSSINGS]
    pairs = [(bench, condition) for condition in conditions for bench in CROSSING_BENCHES]
    with tempfile.TemporaryDirectory(prefix="corners_") as scratch:
        folder = Path(args.folder or scratch)

        def job(pair):
            try:
                return crossing_figures(*pair, folder)
            except (SimulationError, waveform.MeasureError) as error:
                return error

        outcomes = run_many([lambda pair=pair: job(pair) for pair in pairs], workers=args.jobs)
    table, failures, misses = crossings_table(dict(zip(pairs, outcomes)), rows)
    print(table)
    print(f"\n{len(pairs)} runs, {failures} failed, {misses} figures outside their rows (core {args.view}, "
          "kit header without a res or cap corner)")
    return 1 if failures or misses else 0


# MISMATCH

def mismatch_seed(seed, folder, view="schematic"):
    at_trim = Distortion(Condition("ss", NOMINAL_VDD, NOMINAL_VDDH, TRIM_TEMP, view, seed), folder)
    note = ""
    try:
        result = production_trim(at_trim)
    except trim.TrimOutOfRange as error:
        note = f"trim out of range: {error}"
        result = error.result
    outcome = {"trim_code": result.code, "residual_ps": result.residual_ps, "d0_ps": result.measured[0], "note": note}
    for name, corner in MISMATCH_CORNERS.items():
        sample = dataclasses.replace(corner, view=view, seed=seed)
        outcome[f"{name}_trimmed_ps"] = Distortion(sample, folder)(result.code)
        trace = run("function", sample, Path(folder) / f"{sample.label()}_function")
        outcome[f"{name}_errors"] = figures.function_figures(waveform.load(trace))["errors"]
    return outcome


def repeat_check(results, folder, view="schematic"):
    # The first seed's code-0 run is repeated in a folder of its own and must agree, and
    # the seeds must not all draw the same die.
    first = min(results)
    again = Distortion(Condition("ss", NOMINAL_VDD, NOMINAL_VDDH, TRIM_TEMP, view, first), Path(folder) / "repeat")(0)
    spread = max(outcome["d0_ps"] for outcome in results.values()) - min(outcome["d0_ps"] for outcome in results.values())
    problems = []
    if abs(again - results[first]["d0_ps"]) > 0.01:
        problems.append(f"seed {first} gave {results[first]['d0_ps']:.2f} ps and then {again:.2f} ps at code 0")
    if len(results) > 1 and spread < 0.01:
        problems.append("every seed gave the same distortion at code 0")
    return again, spread, problems


def mismatch_table(results, rows):
    columns = ["trim_code", "residual_ps"]
    columns += [f"{name}_{figure}" for name in MISMATCH_CORNERS for figure in ("trimmed_ps", "errors")]
    lines = ["| Seed | Code | Residual at trim (ps) | ss_hot D (ps) | ss_hot errors | ss_cold D (ps) | ss_cold errors |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for seed, outcome in sorted(results.items()):
        cells = [f"{outcome[column]:.1f}" if column.endswith("_ps") else f"{outcome[column]}" for column in columns]
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")
        for name in MISMATCH_CORNERS:
            for figure, key in (("distortion.trimmed_ps", "trimmed_ps"), ("function.errors", "errors")):
                value = outcome[f"{name}_{key}"]
                misses += [f"seed {seed} {name}: {row} missed ({value:.4g}, {limit})"
                           for row, met, limit in judge(figure, value, rows) if not met]
    worst = {}
    for name in MISMATCH_CORNERS:
        seed, value = waveform.worst({seed: outcome[f"{name}_trimmed_ps"] for seed, outcome in results.items()}, "abs")
        worst[f"{name}_trimmed_ps"] = (seed, value)
        seed, value = waveform.worst({seed: outcome[f"{name}_errors"] for seed, outcome in results.items()}, "max")
        worst[f"{name}_errors"] = (seed, value)
    return "\n".join(lines), worst, misses


def mismatch_command(args):
    limit_simulations(args.jobs)
    rows = binding_rows()
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    with tempfile.TemporaryDirectory(prefix="mismatch_") as scratch:
        folder = Path(args.folder or scratch)
        outcomes = run_many([lambda seed=seed: mismatch_seed(seed, folder, args.view) for seed in seeds],
                            workers=args.jobs)
        results = dict(zip(seeds, outcomes))
        again, spread, problems = repeat_check(results, folder, args.view)
    table, worst, misses = mismatch_table(results, rows)
    print(table)
    print()
    for name, (seed, value) in worst.items():
        print(f"worst {name}: {value:.4g} (seed {seed})")
    for seed, outcome in sorted(results.items()):
        if outcome["note"]:
            print(f"note: seed {seed}: {outcome['note']}")
    print(f"core {args.view}; seed {seeds[0]} repeated at code 0: {again:.2f} ps, "
          f"spread of code 0 over the seeds: {spread:.1f} ps")
    for line in misses:
        print(f"missed: {line}")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems or misses else 0


# COMMANDS

def distortion_bench():
    folder = os.environ["SIGNOFF_DIR"]
    process = os.environ["SIGNOFF_PROCESS"]
    corner = Condition(process, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"]),
                       float(os.environ["SIGNOFF_TEMP"]))
    at_trim = Distortion(trim_condition(process), folder)
    try:
        result = production_trim(at_trim)
    except trim.TrimOutOfRange as error:
        # The end code is still measured at the corner, so the row shows how far off it is.
        print(f"note: trim out of range: {error}")
        result = error.result
    print(f"note: trim at {process}, 27 C, 1.8 V, 5.0 V: {trim.format_result(result)}")
    at_corner = at_trim if corner == at_trim.condition else Distortion(corner, folder)
    at_corner.fetch([result.code, UNTRIMMED_CODE])
    figures.report({
        "trim_code": result.code,
        "d0_ps": result.measured[0],
        "d7_ps": result.measured[7],
        "residual_ps": result.residual_ps,
        "trimmed_ps": at_corner.values[result.code],
        "untrimmed_ps": at_corner.values[UNTRIMMED_CODE],
    })


def trim_command(args):
    with tempfile.TemporaryDirectory(prefix="trim_") as scratch:
        folder = args.folder or scratch
        try:
            result = production_trim(Distortion(trim_condition(args.corner, args.view), folder))
        except trim.TrimOutOfRange as error:
            print(f"trim out of range at {args.corner}: {error}")
            return 1
        print(f"trim at {args.corner}, 27 C, 1.8 V, 5.0 V, {args.view}: {trim.format_result(result)}")
    return 0


def sim_command(args):
    condition = Condition(args.corner, args.vddl, args.vddh, args.temp, args.view)
    with tempfile.TemporaryDirectory(prefix="sim_") as scratch:
        folder = Path(args.folder or scratch)
        measure = Distortion(condition, folder)
        jobs = [lambda: run("delay", condition, folder / f"{condition.label()}_delay")]
        jobs += [lambda code=code: measure(code) for code in trim.CODES]
        delay_trace = run_many(jobs, workers=args.jobs)[0]
        edges = figures.delay_figures(waveform.load(delay_trace))
    print(f"{condition.label()}, {condition.view}, trim code 0")
    for name, value in edges.items():
        print(f"  {name:10s} {value:8.3f}")
    print("distortion of a 20 ns low pulse by trim code")
    for code in trim.CODES:
        print(f"  code {code}   {measure.values[code]:8.1f} ps")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gatedriver.commands")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("distortion", help="signoff bench: trim at 27 C and nominal supplies, then measure at the corner")
    trim_parser = commands.add_parser("trim", help="production trim at one process")
    trim_parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    trim_parser.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    trim_parser.add_argument("--folder", help="keep the runs here")
    sim_parser = commands.add_parser("sim", help="delay, edges and distortion at one corner")
    sim_parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    sim_parser.add_argument("--vddl", type=float, default=NOMINAL_VDD)
    sim_parser.add_argument("--vddh", type=float, default=NOMINAL_VDDH)
    sim_parser.add_argument("--temp", type=float, default=TRIM_TEMP)
    sim_parser.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    sim_parser.add_argument("--jobs", type=int, default=min(9, os.cpu_count() or 1))
    sim_parser.add_argument("--folder", help="keep the runs here")
    corners_parser = commands.add_parser("corners", help="short benches at the crossings outside the signoff corners")
    corners_parser.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    corners_parser.add_argument("--jobs", type=int, default=SIMULTANEOUS_RUNS)
    corners_parser.add_argument("--folder", help="keep the runs here")
    mismatch_parser = commands.add_parser("mismatch", help="trimmed distortion and function over mismatch seeds at ss")
    mismatch_parser.add_argument("--first-seed", type=int, default=MISMATCH_SEEDS[0])
    mismatch_parser.add_argument("--seeds", type=int, default=len(MISMATCH_SEEDS))
    mismatch_parser.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    mismatch_parser.add_argument("--jobs", type=int, default=SIMULTANEOUS_RUNS)
    mismatch_parser.add_argument("--folder", help="keep the runs here")
    args = parser.parse_args(argv)
    try:
        if args.command == "distortion":
            distortion_bench()
            return 0
        return {"trim": trim_command, "sim": sim_command, "corners": corners_command,
                "mismatch": mismatch_command}[args.command](args)
    except (SimulationError, waveform.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
