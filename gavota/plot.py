import numpy as np
from matplotlib.figure import Figure

FLOOR_DBC = -160.0


def plot_harmonics(harmonics, path, title=None):
    """Bar chart of harmonics 2 to 10 in dB below the fundamental, saved to path."""
    amplitudes = harmonics.amplitudes
    with np.errstate(divide="ignore"):
        levels = 20.0 * np.log10(amplitudes[1:] / amplitudes[0])
    levels = np.maximum(levels, FLOOR_DBC)
    orders = np.arange(2, len(amplitudes) + 1)

    figure = Figure(figsize=(6.0, 3.5), layout="constrained")
    axes = figure.add_subplot()
    axes.bar(orders, levels - FLOOR_DBC, bottom=FLOOR_DBC, color="tab:blue")
    axes.set_xticks(orders)
    axes.set_xlabel("harmonic")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(FLOOR_DBC, 0.0)
    axes.grid(axis="y", alpha=0.4)
    window = harmonics.window
    axes.set_title(title or f"THD {harmonics.thd_pct:.3f} % over {window.periods} periods "
                            f"of {harmonics.f0:g} Hz")
    figure.savefig(path)


def plot_waveforms(traces, path, start=None, stop=None, title=None, note=None):
    """Plot every trace of a read_raw result against time, shading the window.

    note, if given, is set in a box at the lower left, for the figures measured on the traces.
    """
    time_ms = 1e3 * traces["time"]
    figure = Figure(figsize=(7.0, 3.5), layout="constrained")
    axes = figure.add_subplot()
    for name, values in traces.items():
        if name != "time":
            axes.plot(time_ms, values, label=name, linewidth=0.8)
    if start is not None:
        axes.axvspan(1e3 * start, time_ms[-1] if stop is None else 1e3 * stop,
                     color="tab:gray", alpha=0.15, label="window")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.4)
    axes.legend(loc="best", fontsize="small")
    if title:
        axes.set_title(title)
    if note:
        axes.text(0.02, 0.04, note, transform=axes.transAxes, va="bottom", ha="left", fontsize="small",
                  bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.85})
    figure.savefig(path)
