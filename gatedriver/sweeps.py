import argparse
import datetime
import sys
from pathlib import Path

from gatedriver import figures, plots, records, trim, waveform
from gatedriver.commands import Distortion, trim_condition
from gatedriver.records import RecordError
from gatedriver.sim import ROOT, SimulationError, corners, run, run_many

RESULTS = ROOT / "doc" / "results"
PLOTS = ROOT / "doc" / "plots"
VIEW = "extracted"
WORKERS = 3  # the machine is shared, so at most three ngspice runs at a time
TRIM_PROCESSES = ("tt", "ss", "ff")
LIMIT_PS = 200.0
STRETCH_PS = 80.0
PULSE_WINDOW_NS = (12.0, 40.0)

CODES_COLUMNS = ("corner", "code", "distortion_ps")
TRIM_COLUMNS = ("process", "code", "distortion_ps")


def chosen_code(measured):
    # The recorded sweep holds every code, so the production search is replayed on it.
    try:
        return trim.search(lambda code: measured[code])
    except trim.TrimOutOfRange as error:
        print(f"note: {error}")
        return error.result


# DISTORTION AT EVERY CODE

def codes_command(args):
    folder = Path(args.folder)
    at_corner = corners(VIEW)
    at_trim = {process: trim_condition(process, VIEW) for process in TRIM_PROCESSES}

    # tt is its own trim condition, so its runs serve both tables
    measures = {condition: Distortion(condition, folder) for condition in [*at_corner.values(), *at_trim.values()]}
    jobs = [lambda measure=measure, code=code: (measure.condition, code, measure.simulate(code))
            for measure in measures.values() for code in trim.CODES]
    print(f"{len(jobs)} distortion runs on the {VIEW} macro, {WORKERS} at a time")
    for condition, code, value in run_many(jobs, WORKERS):
        measures[condition].values[code] = value

    by_corner = {name: measures[condition].values for name, condition in at_corner.items()}
    by_process = {process: measures[condition].values for process, condition in at_trim.items()}
    trims = {process: chosen_code(values) for process, values in by_process.items()}

    module = "python3 -m gatedriver.sweeps codes"
    records.write(args.results / "distortion_codes.csv", CODES_COLUMNS,
                  [(name, code, f"{values[code]:.2f}") for name, values in by_corner.items() for code in trim.CODES],
                  "codes", module,
                  ["Distortion of a 20 ns low pulse (gate low width minus input low width) at every trim code,",
                   "at each corner's own process, VDDL, VDDH and temperature, on the extracted macro."])
    records.write(args.results / "trim_sweep.csv", TRIM_COLUMNS,
                  [(process, code, f"{values[code]:.2f}") for process, values in by_process.items() for code in trim.CODES],
                  "codes", module,
                  ["Distortion of a 20 ns low pulse at every trim code at the trim condition (27 C, VDDL 1.8 V, VDDH 5.0 V),",
                   "one process at a time, on the extracted macro."])

    chosen = {name: trims[condition.process].code for name, condition in at_corner.items()}
    plots.distortion_codes(by_corner, chosen, LIMIT_PS, STRETCH_PS, args.plots / "distortion_codes.png",
                           "Distortion of a 20 ns low pulse by trim code, extracted macro (circled: the code its process trims to)")

    for process, result in trims.items():
        print(f"trim at {process}, 27 C, 1.8 V, 5.0 V: {trim.format_result(result)}")
    for name, values in by_corner.items():
        row = " ".join(f"{values[code]:7.1f}" for code in trim.CODES)
        print(f"{name:8s} {row}   trimmed (code {chosen[name]}) {values[chosen[name]]:.1f} ps")
    return 0


# NARROW PULSE TRACES

def corner_traces(bench, folder):
    """One run of bench at each corner, WORKERS at a time, and its trace by corner."""
    jobs = [lambda name=name, condition=condition: (name, run(bench, condition, folder / name))
            for name, condition in corners(VIEW).items()]
    return {name: waveform.load(path) for name, path in run_many(jobs, WORKERS)}


def pulse_command(args):
    traces = corner_traces("short_pulse", Path(args.folder))
    results = {name: figures.short_pulse_figures(trace) for name, trace in traces.items()}
    plots.pulse(traces, results, PULSE_WINDOW_NS, figures.LOW_RAIL_V, figures.HIGH_RAIL_SHARE,
                args.plots / "pulse_10ns.png",
                f"10 ns low input pulse, trim code 0, extracted macro (make pulse_plot, {datetime.date.today()})")
    for name, result in results.items():
        print(f"{name:8s} lowest gate {result['gate_low_v']:.4f} V, gate {result['gate_high_pct']:.2f} % of VDDH 10 ns after in returns")
    return 0


# LOCKOUT SWEEP TRACES

def uvlo_command(args):
    traces = corner_traces("uvlo", Path(args.folder))
    results = {name: figures.uvlo_figures(trace) for name, trace in traces.items()}
    plots.lockout(traces, results, figures.UVLO_SWEEP_S, args.plots / "uvlo.png",
                  f"Gate with the input high on a slow VDDH sweep, extracted macro (make uvlo_plot, {datetime.date.today()})")
    for name, result in results.items():
        print(f"{name:8s} assert {result['assert_v']:.3f} V, release {result['release_v']:.3f} V, "
              f"highest locked gate {result['gate_locked_v']:.4f} V")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gatedriver.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("codes", "distortion at every trim code at the four corners and at the trim condition"),
                            ("pulse", "traces of the 10 ns low pulse at the four corners"),
                            ("uvlo", "traces of the slow VDDH sweep at the four corners")):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--folder", required=True, help="run folder for ngspice")
        sub.add_argument("--results", type=Path, default=RESULTS)
        sub.add_argument("--plots", type=Path, default=PLOTS)
    args = parser.parse_args(argv)
    try:
        return {"codes": codes_command, "pulse": pulse_command, "uvlo": uvlo_command}[args.command](args)
    except (SimulationError, waveform.MeasureError, RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
