import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gatedriver import figures, records, waveform
from gatedriver.sim import ROOT, SimulationError, corners, run, run_many
from gatedriver.waveform import MeasureError

RESULTS = ROOT / "doc" / "results"
RUNS = ROOT / "build" / "sweeps"

OFFSET_END_V = 1.5
OFFSET_STEPS = 7  # 11.7 mV
OFFSET_EDGES = 4  # after the edge that sets the latch

STEP_START_V = 0.5
STEP_END_V = 4.0
STEP_STEPS = 6  # 55 mV
STEP_EDGES_NS = (2.0, 0.2)
MIN_SPAN_V = 1.0  # smallest VDDH - VSSH that a step may leave
LATCH_START_S = 15e-9

PULSE_SHORTEST_NS = 0.05  # below what the input buffer still passes
PULSE_LONGEST_NS = 10.0
PULSE_STEPS = 8  # 0.039 ns

WIRE_START_NH = 0.5
WIRE_END_NH = 10.0
WIRE_STEPS = 5  # 0.3 nH
WIRE_REFERENCE_NH = 2.0
RATED_SPAN_V = 5.5  # the 5 V devices' largest VDDH - VSSH


# BISECTION

@dataclass(frozen=True)
class Search:
    found: float | None  # furthest value that passed, None when the start failed
    failed: float | None  # nearest value that failed
    status: str  # bracketed, beyond, start_fails or undecided
    reason: str = ""


def bisect(passes, start, end, steps):
    # A run that cannot be judged (a crash or an unreadable trace) bounds the search like a failure.
    # The result stays undecided unless a judged failure comes closer.
    unjudged = {}

    def judge(x):
        try:
            return passes(x)
        except (SimulationError, MeasureError) as error:
            unjudged[x] = str(error)
            return False

    if not judge(start):
        if start in unjudged:
            return Search(None, start, "undecided", unjudged[start])
        return Search(None, start, "start_fails")
    found = start
    if judge(end):
        return Search(end, None, "beyond")

    failed = end
    for _ in range(steps):
        middle = (found + failed) / 2
        if judge(middle):
            found = middle
        else:
            failed = middle
    if failed in unjudged:
        return Search(found, failed, "undecided", unjudged[failed])
    return Search(found, failed, "bracketed")


def describe(label, search, unit):
    if search.status == "start_fails":
        return f"{label} fails at the start of the search ({search.failed:g} {unit})"
    if search.status == "undecided":
        bound = "nothing passed" if search.found is None else f"{search.found:.4g} {unit} passed"
        return f"{label} is undecided, {bound}, {search.failed:.4g} {unit} could not be judged ({search.reason})"
    return None


def formatted(number, digits=3):
    return "none" if number is None else f"{number:.{digits}f}"


@dataclass(frozen=True)
class Outcome:
    row: list
    failure: str | None = None
    remarks: tuple = ()


# MEASUREMENTS

def offset_margin(trace):
    # The rails are taken from VSSH, so the trace is shifted into the 5 V domain first.
    vssh = figures.signal(trace, "v(vssh)")
    shifted = dict(trace)
    shifted["v(cap)"] = figures.signal(trace, "v(cap)") - vssh
    shifted["v(vddh)"] = figures.signal(trace, "v(vddh)") - vssh
    margins = {time: margin for time, _, margin in figures.edge_margins(shifted) if time > figures.SETTLE_NS}
    if len(margins) != OFFSET_EDGES:
        raise MeasureError(f"{len(margins)} input edges after the setting edge, expected {OFFSET_EDGES}")
    return waveform.worst(margins, "min")[1]


def latch_state_losses(trace, start=LATCH_START_S):
    # A latch that is not in its input's state at the start would pass without being tested.
    t = figures.signal(trace, "time")
    for name, sign in (("high", 1), ("low", -1)):
        q = np.interp(start, t, figures.signal(trace, f"v(x{name}.q)"))
        qb = np.interp(start, t, figures.signal(trace, f"v(x{name}.qb)"))
        if sign * (q - qb) < waveform.SIGN_BAND_V:
            raise MeasureError(f"the {name} instance's latch is not set at {start * 1e9:g} ns (q - qb = {q - qb:.3g} V)")
    return sum(figures.latch_losses(trace, name, start) for name in ("high", "low"))


@dataclass(frozen=True)
class PulseResponse:
    width_ns: float  # at in, 50 % to 50 %
    passed: bool  # reached the pulse's rail and came back
    held: bool  # still at the pulse's rail at the end, with the input back at idle


def pulse_response(trace, polarity):
    t, vin, vout = (figures.signal(trace, name) for name in ("time", "v(in)", "v(cap)"))
    vdd, vddh = figures.supply_levels(trace)
    low, high = figures.LOW_RAIL_V, figures.HIGH_RAIL_SHARE * vddh
    if polarity == "low":
        lead, trail, reach, back = "fall", "rise", low, high
    elif polarity == "high":
        lead, trail, reach, back = "rise", "fall", high, low
    else:
        raise MeasureError(f"pulse polarity must be low or high, not {polarity!r}")

    edges = [(time, edge) for time, edge in figures.input_edges(t, vin, vdd / 2) if time > figures.SETTLE_NS]
    if [edge for _, edge in edges] != [lead, trail]:
        raise MeasureError(f"the input has {', '.join(edge for _, edge in edges) or 'no edges'} after the setting edge,"
                           f" not one {polarity} pulse")
    (start, _), (stop, _) = edges
    width_ns = (stop - start) * 1e9
    sign = 1 if polarity == "low" else -1
    idle = float(np.interp(start, t, vout))
    if (idle - back) * sign < 0:
        raise MeasureError(f"the gate is at {idle:.3g} V when the {polarity} pulse starts, not at its idle rail")

    held = (reach - vout[-1]) * sign >= 0
    reached = waveform.crossings(t, vout, reach, lead)
    reached = reached[reached >= start]
    if reached.size == 0:
        return PulseResponse(width_ns, False, held)
    returned = waveform.crossings(t, vout, back, trail)
    returned = returned[returned > reached[0]]
    settled = (vout[-1] - back) * sign >= 0
    return PulseResponse(width_ns, bool(returned.size and settled), held)


# SWEEPS

def ngspice_complaint(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return "ngspice failed and left no log"
    for line in lines:
        stalled = re.search(r"Timestep too small; time = (\S+),", line)
        if stalled:
            return f"ngspice stopped at {float(stalled.group(1)) * 1e9:.2f} ns, timestep too small"
    errors = [line.strip() for line in lines if line.startswith("Error")]
    return errors[0] if errors else "ngspice failed"


class Sweep:
    name = ""
    result = ""
    columns = ()
    notes = ()

    def __init__(self, corners, folder):
        self.corners = corners
        self.folder = Path(folder)

    def simulate(self, bench, corner, label, params=None):
        folder = self.folder / corner / label
        try:
            return waveform.load(run(bench, self.corners[corner], folder, params))
        except SimulationError as error:
            raise SimulationError(f"{folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}:"
                                  f" {ngspice_complaint(folder / 'run.log')}") from error

    def log(self, text):
        print(text, flush=True)


class OffsetSweep(Sweep):
    name = "offset"
    result = "vssh_offset"
    columns = ("corner", "direction", "largest_offset_v", "searched_to_v")
    notes = (
        "Largest static offset of VSSH from VSSL at which the gate follows every edge of a pattern with",
        "a 10 ns low and a 10 ns high pulse (benches/vssh_offset.sp). VDDH rides on VSSH, so VDDH - VSSH",
        "stays at the corner's VDDH. The rails are VSSH + 0.5 V and VSSH + 90 % of VDDH - VSSH.",
        f"Bisection from 0 to {OFFSET_END_V:g} V in {OFFSET_STEPS} steps ({OFFSET_END_V / 2 ** OFFSET_STEPS * 1e3:.1f} mV).",
        "largest_offset_v equal to searched_to_v means at least that much, and none means that 0 V fails.",
    )

    def cases(self):
        return [(corner, direction) for corner in self.corners for direction in ("above", "below")]

    def measure(self, corner, direction):
        sign = 1 if direction == "above" else -1

        def passes(offset):
            trace = self.simulate("vssh_offset", corner, f"{direction}_{offset:.4f}", {"offset": sign * offset})
            margin = offset_margin(trace)
            self.log(f"{corner} {direction} {offset:.4f} V: smallest margin {margin:+.3f} V")
            return margin >= 0

        search = bisect(passes, 0.0, OFFSET_END_V, OFFSET_STEPS)
        return Outcome([corner, direction, formatted(search.found), f"{OFFSET_END_V:g}"],
                       describe(f"{corner}, VSSH {direction} VSSL,", search, "V"))


class StepSweep(Sweep):
    name = "steps"
    result = "step_survival"
    columns = ("corner", "supply", "edge_ns", "largest_step_v", "searched_to_v")
    notes = (
        "Largest step on VDDH alone or on VSSH alone that two latches (input high and input low, shared",
        "supplies) survive without a flip or a collapse, each step applied up and then down",
        f"(benches/step_survival.sp). Bisection from {STEP_START_V:g} to {STEP_END_V:g} V in {STEP_STEPS} steps"
        f" ({(STEP_END_V - STEP_START_V) / 2 ** STEP_STEPS * 1e3:.0f} mV).",
        f"A step that would take VDDH - VSSH below {MIN_SPAN_V:g} V (VDDH down, VSSH up) is capped there, so those",
        "steps stop at 3.5 V at ss_hot (VDDH 4.5 V) while the other direction takes the full step.",
        "largest_step_v equal to searched_to_v means at least that much, and none means that 0.5 V fails.",
        "A run that ngspice cannot finish bounds the search like a loss, and its row is listed below as undecided.",
    )

    def cases(self):
        return [(corner, supply, edge) for corner in self.corners for supply in ("vddh", "vssh")
                for edge in STEP_EDGES_NS]

    def measure(self, corner, supply, edge):
        cap = self.corners[corner].vddh - MIN_SPAN_V

        def passes(step):
            shrinking = min(step, cap)
            if supply == "vddh":
                params = {"vddh_up": step, "vddh_down": shrinking}
            else:
                params = {"vssh_up": shrinking, "vssh_down": step}
            params["edge"] = f"{edge:g}n"
            trace = self.simulate("step_survival", corner, f"{supply}_{edge:g}ns_{step:.4f}", params)
            losses = latch_state_losses(trace)
            self.log(f"{corner} {supply} {edge:g} ns {step:.4f} V: {losses} lost states")
            return losses == 0

        search = bisect(passes, STEP_START_V, STEP_END_V, STEP_STEPS)
        return Outcome([corner, supply, f"{edge:g}", formatted(search.found), f"{STEP_END_V:g}"],
                       describe(f"{corner}, {supply} step in {edge:g} ns,", search, "V"))


class PulseSweep(Sweep):
    name = "pulses"
    result = "pulse_width"
    columns = ("corner", "polarity", "shortest_ns", "resolution_ns", "held_runs")
    notes = (
        "Shortest low and high input pulse at trim code 0 after which the gate reaches its rail (below 0.5 V,",
        "or above 90 % of VDDH) and returns to the other one (benches/pulse_width.sp). Bisection over the",
        f"source's pulse width from {PULSE_LONGEST_NS:g} ns down to {PULSE_SHORTEST_NS:g} ns in {PULSE_STEPS} steps.",
        "shortest_ns is the width at in (50 % to 50 %) of the shortest run that passed, and resolution_ns the",
        "gap in source width to the longest run that failed. resolution_ns is 0 where the search passed at",
        f"{PULSE_SHORTEST_NS:g} ns (at most that width), and shortest_ns is none where 10 ns fails.",
        "held_runs counts the runs of the search that left the gate at the pulse's rail with the input back",
        "at idle. Where it is 0, every shorter pulse that the search tried was dropped.",
    )

    def cases(self):
        return [(corner, polarity) for corner in self.corners for polarity in ("low", "high")]

    def measure(self, corner, polarity):
        responses = {}

        def passes(width):
            params = {"width": f"{width:.5f}", "high": int(polarity == "high")}
            trace = self.simulate("pulse_width", corner, f"{polarity}_{width:.4f}ns", params)
            response = responses[width] = pulse_response(trace, polarity)
            verdict = "passes" if response.passed else "fails" + (", gate held" if response.held else "")
            self.log(f"{corner} {polarity} {width:.4f} ns (at in {response.width_ns:.4f} ns): {verdict}")
            return response.passed

        search = bisect(passes, PULSE_LONGEST_NS, PULSE_SHORTEST_NS, PULSE_STEPS)
        shortest = None if search.found is None else responses[search.found].width_ns
        resolution = 0.0 if search.failed is None or search.found is None else abs(search.found - search.failed)
        held = sorted(response.width_ns for response in responses.values() if response.held)
        remarks = ()
        if held:
            rail = "VDDH" if polarity == "high" else "VSSH"
            remarks = (f"Gate held at {rail} after the input returned, {corner}, {polarity} pulse of "
                       f"{', '.join(f'{width:.3f}' for width in held)} ns at in.",)
        return Outcome([corner, polarity, formatted(shortest), f"{resolution:.3f}", str(len(held))],
                       describe(f"{corner}, {polarity} pulse,", search, "ns"), remarks)


class BiasDelaySweep(Sweep):
    name = "bias_delay"
    result = "bias_open_delay"
    columns = ("corner", "tplh_ns", "tphl_ns")
    notes = (
        "Propagation delay from in at 50 % to the 10 pF capacitor at 50 % of VDDH, both edges, trim code 0,",
        "with nothing driving ibias (benches/bias_open_delay.sp). none marks a run that failed.",
    )

    def cases(self):
        return [(corner,) for corner in self.corners]

    def measure(self, corner):
        # The delay bench with 10 uA runs beside it, so the CSV can name the normal delays too.
        delays = {}
        try:
            for bench, label in (("bias_open_delay", "open"), ("delay", "biased")):
                delays[label] = figures.propagation_delays(self.simulate(bench, corner, label), "cap")
        except (SimulationError, MeasureError) as error:
            return Outcome([corner, "none", "none"], f"{corner} gave no delay ({', '.join(delays) or 'no run'} done): {error}")

        open_, biased = delays["open"], delays["biased"]
        self.log(f"{corner}: ibias open tplh {open_['tplh_ns']:.3f} ns, tphl {open_['tphl_ns']:.3f} ns;"
                 f" 10 uA tplh {biased['tplh_ns']:.3f} ns, tphl {biased['tphl_ns']:.3f} ns")
        remark = (f"With 10 uA into ibias (benches/delay.sp), {corner}: tplh {biased['tplh_ns']:.3f} ns,"
                  f" tphl {biased['tphl_ns']:.3f} ns.")
        return Outcome([corner, formatted(open_["tplh_ns"]), formatted(open_["tphl_ns"])], remarks=(remark,))


class BondWireSweep(Sweep):
    name = "bond_wire"
    result = "bond_wire"
    columns = ("corner", "largest_nh", "searched_to_nh", "span_max_v", "span_min_v", "vssh_max_v", "vssh_min_v")
    notes = (
        "Largest bond-wire inductance, the same on vddl, vssl, vddh, vssh and gate, at which the gate follows every",
        "edge of the function pattern and VDDH - VSSH on the die stays within the 5 V devices' rated",
        f"{RATED_SPAN_V:g} V (benches/bond_wire.sp). Each supply pair has 100 pF behind 0.2 ohm at the package,",
        f"outside its wires. Bisection from {WIRE_START_NH:g} to {WIRE_END_NH:g} nH in {WIRE_STEPS} steps"
        f" ({(WIRE_END_NH - WIRE_START_NH) / 2 ** WIRE_STEPS:.2f} nH).",
        "largest_nh equal to searched_to_nh means at least that much, and none means that the start fails.",
        f"The span and VSSH columns are the extremes on the die with {WIRE_REFERENCE_NH:g} nH on every pin.",
    )

    def cases(self):
        return [(corner,) for corner in self.corners]

    def measure(self, corner):
        results = {}

        def run_at(inductance):
            trace = self.simulate("bond_wire", corner, f"{inductance:.3f}nH", {"lbond": f"{inductance:.4f}n"})
            result = results[inductance] = figures.bond_wire_figures(trace)
            self.log(f"{corner} {inductance:.3f} nH: {result['errors']} missed edges,"
                     f" VDDH - VSSH {result['span_min_v']:.3f} to {result['span_max_v']:.3f} V")
            return result

        def passes(inductance):
            result = run_at(inductance)
            return result["errors"] == 0 and result["span_max_v"] <= RATED_SPAN_V

        try:
            reference = run_at(WIRE_REFERENCE_NH)
        except (SimulationError, MeasureError) as error:
            return Outcome([corner, "none", f"{WIRE_END_NH:g}", "none", "none", "none", "none"],
                           f"{corner} at {WIRE_REFERENCE_NH:g} nH: {error}")
        search = bisect(passes, WIRE_START_NH, WIRE_END_NH, WIRE_STEPS)
        extremes = [formatted(reference[name]) for name in ("span_max_v", "span_min_v", "vssh_max_v", "vssh_min_v")]
        # A start that fails is a finding here, written down as a remark, not a search that went wrong.
        failure, remarks = describe(f"{corner}, bond wires,", search, "nH"), ()
        if search.status == "start_fails":
            start = results[WIRE_START_NH]
            failure, remarks = None, (f"No inductance from {WIRE_START_NH:g} nH passed at {corner}: {start['errors']} missed"
                                      f" edges and VDDH - VSSH up to {start['span_max_v']:.3f} V at {WIRE_START_NH:g} nH.",)
        return Outcome([corner, formatted(search.found, 2), f"{WIRE_END_NH:g}", *extremes], failure, remarks)


SWEEPS = {sweep.name: sweep for sweep in (OffsetSweep, StepSweep, PulseSweep, BiasDelaySweep, BondWireSweep)}


# RESULTS

def write_results(path, sweep, rows, failures, remarks=()):
    for row in rows:
        if len(row) != len(sweep.columns) or any("," in str(item) or not str(item) for item in row):
            raise ValueError(f"row {row!r} does not fit the columns {', '.join(sweep.columns)}")
    about = ["Whole macro as drawn and extracted flat (build/extracted/bondpadgatedriver.spice).", *sweep.notes,
             *remarks, *(f"Failed: {failure}" for failure in failures)]
    records.write(path, sweep.columns, rows, sweep.name, f"python3 -m gatedriver.margins {sweep.name}", about)


def sweep_command(name, conditions, jobs, folder=None, out=None):
    sweep = SWEEPS[name](conditions, folder or RUNS / name)
    outcomes = run_many([lambda case=case: sweep.measure(*case) for case in sweep.cases()], workers=jobs)
    failures = [outcome.failure for outcome in outcomes if outcome.failure]
    path = Path(out) if out else RESULTS / f"{sweep.result}.csv"
    remarks = [remark for outcome in outcomes for remark in outcome.remarks]
    write_results(path, sweep, [outcome.row for outcome in outcomes], failures, remarks)

    print(f"wrote {path}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gatedriver.margins")
    parser.add_argument("name", choices=list(SWEEPS))
    parser.add_argument("--corner", help="comma-separated corners, all four by default")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--folder", help="run folder, build/sweeps/NAME by default")
    parser.add_argument("--out", help="result file, doc/results/FIGURE.csv by default")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        conditions = corners("extracted")
    except SimulationError as error:
        parser.error(str(error))
    names = list(conditions) if args.corner is None else [name.strip() for name in args.corner.split(",") if name.strip()]
    unknown = [name for name in names if name not in conditions]
    if unknown or not names:
        parser.error(f"corners must be among {', '.join(conditions)}, not {args.corner!r}")
    return sweep_command(args.name, {name: conditions[name] for name in names}, args.jobs, args.folder, args.out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
