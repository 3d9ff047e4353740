import argparse
import os
import sys
import tempfile
from pathlib import Path

from gatedriver import figures, trim, waveform
from gatedriver.sim import Condition, SimulationError, run, run_many

NOMINAL_VDD = 1.8
NOMINAL_VDDH = 5.0
TRIM_TEMP = 27.0
UNTRIMMED_CODE = 4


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
    args = parser.parse_args(argv)
    try:
        if args.command == "distortion":
            distortion_bench()
            return 0
        return {"trim": trim_command, "sim": sim_command}[args.command](args)
    except (SimulationError, waveform.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
