from dataclasses import replace
from pathlib import Path

from gatedriver import figures, model, waveform
from gatedriver.sim import run, run_many

RECORD_STEP_V = 2e-3  # resolution of the recorded latch node
RECORD_GAP_S = 0.5e-9
WORKERS = 4


def bits(code):
    return {f"bit{index}": (code >> index) & 1 for index in range(3)}


# BLOCK RUNS

def latch_node_source(trace):
    """A PWL source that replays the core's q into the driver, thinned where q is still."""
    t, q = figures.signal(trace, "time"), figures.signal(trace, "v(q)")
    kept = [0]
    for index in range(1, len(t) - 1):
        if abs(q[index] - q[kept[-1]]) >= RECORD_STEP_V or t[index] - t[kept[-1]] >= RECORD_GAP_S:
            # the sample before a step keeps the corner where q leaves a flat stretch
            if kept[-1] != index - 1:
                kept.append(index - 1)
            kept.append(index)
    kept.append(len(t) - 1)
    points = "\n".join(f"+ {t[index]:.6e} {q[index]:.6e}" for index in kept)
    return f"VQ q 0 pwl(\n{points}\n+ )\n"


def fit_blocks(condition, folder):
    """Core at codes 0 and 7, then the driver fed with the core's own q at code 0."""
    # The core's delay is read on q inside the whole macro. The drawn driver's input and the
    # top cell's q route slow q's rise, which the copied first stage of core_delay cannot
    # show, and without them the model missed D by up to 70 ps.
    folder = Path(folder)
    jobs = [lambda code=code: run("core_loaded", condition, folder / f"core_code{code}", bits(code))
            for code in model.FIT_CODES]
    traces = {code: latch_node(waveform.load(path))
              for code, path in zip(model.FIT_CODES, run_many(jobs, WORKERS))}
    core = {code: figures.core_delay_figures(trace) for code, trace in traces.items()}
    source = latch_node_source(traces[0])
    driver_trace = run("driver_delay", condition, folder / "driver", files={"latch_node.spice": source})
    driver = figures.driver_delay_figures(waveform.load(driver_trace))
    return model.fit(core[0], core[7], driver), core, driver


def latch_node(trace):
    return {**trace, "v(q)": figures.signal(trace, "v(xdut.q)")}


# WHOLE-CIRCUIT RUNS

def circuit_figures(condition, folder, codes=model.CHECK_CODES, parameters=None):
    """Delays of the delay stimulus and D of the 20 ns low pulse at each code, on the
    transistors or, with parameters, on the model."""
    folder = Path(folder)
    if parameters is not None:
        condition = replace(condition, view="model")
    prefix = "model" if parameters is not None else "circuit"
    jobs = []
    for code in codes:
        for bench in ("delay", "distortion"):
            jobs.append(lambda code=code, bench=bench: run(
                bench, condition, folder / f"{prefix}_{bench}_code{code}", bits(code), parameters))
    traces = iter(run_many(jobs, WORKERS))
    result = {}
    for code in codes:
        delays = figures.propagation_delays(waveform.load(next(traces)), "cap")
        delays["d_ps"] = figures.distortion_ps(waveform.load(next(traces)))
        result[code] = delays
    return result


def model_check(condition, folder):
    parameters, core, driver = fit_blocks(condition, folder)
    transistors = circuit_figures(condition, folder)
    predicted = circuit_figures(condition, folder, parameters=parameters)
    delay_error, d_error = model.agreement(predicted, transistors)
    return parameters, transistors, predicted, delay_error, d_error


# DUTY TRANSFER

PERIOD_S = 1e-6
EDGE_S = 0.1e-9
LEAD_S = 20e-9  # one low pulse before the first period sets the latch


def pwm_source(duties, vdd):
    """One 1 MHz period at each input duty, high first."""
    points = [(0.0, vdd), (2e-9, vdd), (2e-9 + EDGE_S, 0.0)]
    for index, duty in enumerate(duties):
        start = LEAD_S + index * PERIOD_S
        fall = start + duty / 100 * PERIOD_S
        points += [(start, 0.0), (start + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    rows = "\n".join(f"+ {time:.6e} {value:.6g}" for time, value in points)
    return f"VSRC src 0 pwl(\n{rows}\n+ )\n"


def duty_sweep(condition, parameters, folder, duties, codes):
    """Input and output duty of each period at each code, on the model."""
    folder = Path(folder)
    condition = replace(condition, view="model")
    stop = LEAD_S + len(duties) * PERIOD_S
    files = {"pwm.spice": pwm_source(duties, condition.vdd)}
    jobs = [lambda code=code: run("duty", condition, folder / f"duty_code{code}", {**bits(code), "stop": stop},
                                  parameters, files) for code in codes]
    return {code: figures.duty_figures(waveform.load(path), LEAD_S, PERIOD_S, len(duties))
            for code, path in zip(codes, run_many(jobs, WORKERS))}
