import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

WIDTH_IN = 9.0
DPI = 100  # 900 px wide
CORNER_COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def save(figure, path):
    # Written beside the target and renamed, so a failed render leaves the old plot in place.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.png")
    try:
        figure.savefig(partial, dpi=DPI)
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)
    return path


# DELAY AND EDGES AGAINST CORNER

def delay_corners(corners, series, limits, path, title):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.2))
    positions = np.arange(len(corners))
    width = 0.8 / len(series)
    for index, (label, values) in enumerate(series.items()):
        offsets = positions - 0.4 + width * (index + 0.5)
        bars = axes.bar(offsets, [values[corner] for corner in corners], width, label=label)
        axes.bar_label(bars, fmt="%.2f", fontsize=7, padding=1)
    for label, level in limits.items():
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
        axes.text(len(corners) - 0.45, level, label, ha="right", va="bottom", fontsize=8)
    axes.set_xticks(positions, corners)
    axes.set_ylabel("ns")
    axes.set_ylim(0, max(limits.values()) * 1.12)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, ncols=len(series), loc="upper left")
    figure.tight_layout()
    return save(figure, path)


# DISTORTION AGAINST TRIM CODE

def distortion_codes(values, chosen, limit_ps, stretch_ps, path, title):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.5))
    axes.axhspan(-limit_ps, limit_ps, color="tab:green", alpha=0.08, label=f"±{limit_ps:g} ps")
    for level in (-stretch_ps, stretch_ps):
        axes.axhline(level, color="tab:green", linestyle=":", linewidth=0.9)
    axes.axhline(0, color="black", linewidth=0.6)
    for corner, by_code in values.items():
        codes = sorted(by_code)
        axes.plot(codes, [by_code[code] for code in codes], marker="o", markersize=4, color=colour(corner), label=corner)
        code = chosen[corner]
        axes.plot([code], [by_code[code]], marker="o", markersize=11, markerfacecolor="none",
                  markeredgewidth=1.5, color=colour(corner))
    axes.text(-0.1, stretch_ps, f"±{stretch_ps:g} ps stretch", fontsize=8, va="bottom", ha="left")
    axes.set_xticks(range(8))
    axes.set_xlabel("trim code")
    axes.set_ylabel("distortion (ps)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    return save(figure, path)


# NARROW PULSE

def pulse(traces, figures, window_ns, low_rail_v, high_share, path, title):
    figure, grid = plt.subplots(2, 2, figsize=(WIDTH_IN, 5.6), sharex=True, sharey=True)
    for axes, (corner, trace) in zip(grid.flat, traces.items()):
        time = trace["time"] * 1e9
        vddh = float(np.median(trace["v(vddh)"]))
        axes.plot(time, trace["v(in)"], color="gray", linewidth=1.0, label="in")
        axes.plot(time, trace["v(cap)"], color=colour(corner), linewidth=1.4, label="gate at 10 pF")
        axes.axhline(low_rail_v, color="black", linestyle=":", linewidth=0.8)
        axes.axhline(high_share * vddh, color="black", linestyle=":", linewidth=0.8)
        result = figures[corner]
        axes.set_title(f"{corner}: lowest {result['gate_low_v']:.3f} V, "
                       f"{result['gate_high_pct']:.1f} % of VDDH after 10 ns", fontsize=9)
        axes.set_xlim(*window_ns)
        axes.grid(alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("time (ns)")
    for axes in grid[:, 0]:
        axes.set_ylabel("V")
    grid[0, 0].legend(fontsize=8, loc="center right")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# UNDERVOLTAGE LOCKOUT

def lockout(traces, figures, start_s, path, title):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.8))
    for corner, trace in traces.items():
        time, vddh, gate = trace["time"], trace["v(vddh)"], trace["v(caph)"]
        sweep = time >= start_s
        bottom = int(np.argmin(np.where(sweep, vddh, np.inf)))
        down, up = sweep & (np.arange(time.size) <= bottom), np.arange(time.size) > bottom
        result = figures[corner]
        axes.plot(vddh[down], gate[down], color=colour(corner), linewidth=1.4,
                  label=f"{corner}: assert {result['assert_v']:.2f} V, release {result['release_v']:.2f} V")
        axes.plot(vddh[up], gate[up], color=colour(corner), linewidth=1.0, linestyle="--")
    axes.set_xlabel("VDDH (V), solid on the way down, dashed on the way up")
    axes.set_ylabel("gate at 10 pF (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# DUTY TRANSFER

def duty(sweep, path, title):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.6))
    for code, points in sweep.items():
        inputs = [point[0] for point in points]
        outputs = [point[1] for point in points]
        transfer.plot(inputs, outputs, marker=".", label=f"code {code}")
        error.plot(inputs, [1e4 * (b - a) for a, b in zip(inputs, outputs)], marker=".", label=f"code {code}")
    transfer.set_xlabel("input duty (%)")
    transfer.set_ylabel("output duty (%)")
    error.set_xlabel("input duty (%)")
    error.set_ylabel("output minus input high time (ps)")
    error.legend(fontsize=7, ncol=2, loc="center right")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, path)
