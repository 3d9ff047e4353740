import argparse
import os
import sys
import tempfile
from pathlib import Path

from gatedriver import characterise, figures, model, plots, records, trim, waveform
from gatedriver.sim import Condition, SimulationError, corners, run, run_many

NOMINAL_VDD = 1.8
NOMINAL_VDDH = 5.0
TRIM_TEMP = 27.0
UNTRIMMED_CODE = 4


DUTIES = (50, 60, 70, 80, 90, 95, 97, 98, 99)

bits = characterise.bits


def corner_condition(name, view):
    conditions = corners(view)
    if name not in conditions:
        raise SimulationError(f"no corner {name!r}, expected one of {', '.join(conditions)}")
    return conditions[name]


def signoff_condition():
    return Condition(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_VDDH"]), float(os.environ["SIGNOFF_TEMP"]))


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


# COMMANDS

def distortion_bench():
    folder = os.environ["SIGNOFF_DIR"]
    corner = signoff_condition()
    process = corner.process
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


def model_bench():
    parameters, transistors, predicted, delay_error, d_error = characterise.model_check(
        signoff_condition(), os.environ["SIGNOFF_DIR"])
    values = {"delay_error_pct": delay_error, "d_error_ps": d_error, **parameters.figures()}
    for code in model.CHECK_CODES:
        values[f"d{code}_model_ps"] = predicted[code]["d_ps"]
        values[f"d{code}_circuit_ps"] = transistors[code]["d_ps"]
    figures.report(values)


def duty_command(args):
    condition = corner_condition(args.corner, args.view)
    with tempfile.TemporaryDirectory(prefix="duty_") as scratch:
        folder = Path(args.folder or scratch)
        parameters, _, _ = characterise.fit_blocks(condition, folder / "blocks")
        sweep = characterise.duty_sweep(condition, parameters, folder, DUTIES, list(trim.CODES))
    write_duty(args, parameters, sweep)
    plots.duty(sweep, args.plot, f"Duty transfer at 1 MHz, Verilog-A model, {args.corner}")
    print(f"duty transfer at {args.corner} on the model, parameters from the {args.view} macro: {args.table}, {args.plot}")
    for code in trim.CODES:
        errors = [output - duty for duty, output in sweep[code]]
        print(f"  code {code}: output minus input duty {min(errors):+.4f} to {max(errors):+.4f} %")
    return 0


def write_duty(args, parameters, sweep):
    about = [f"Verilog-A model at {args.corner}, parameters fitted to block runs inside the {args.view} macro and of its driver:",
             ", ".join(f"{name} {value:.4g}" for name, value in parameters.figures().items())]
    rows = [[code, f"{duty:.4f}", f"{output:.4f}"] for code in trim.CODES for duty, output in sweep[code]]
    records.write(args.table, ("code", "input_duty_pct", "output_duty_pct"), rows, f"duty CORNER={args.corner}",
                  "python3 -m gatedriver.commands duty", about)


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
    commands.add_parser("model", help="signoff bench: fit the model to block runs and compare it with the circuit")
    duty_parser = commands.add_parser("duty", help="duty transfer at 1 MHz over every code, on the model")
    duty_parser.add_argument("--corner", default="tt")
    duty_parser.add_argument("--view", default="extracted", choices=["schematic", "extracted"])
    duty_parser.add_argument("--table", default="doc/results/duty_tt.csv")
    duty_parser.add_argument("--plot", default="doc/plots/duty.png")
    duty_parser.add_argument("--folder", help="keep the runs here")
    args = parser.parse_args(argv)
    try:
        if args.command in ("distortion", "model"):
            {"distortion": distortion_bench, "model": model_bench}[args.command]()
            return 0
        return {"trim": trim_command, "sim": sim_command, "duty": duty_command}[args.command](args)
    except (SimulationError, waveform.MeasureError, model.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
