"""Datasheet plots from one sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

# Append rather than insert, so that PYTHONPATH=python from make plots wins. Run by hand, the
# script falls back on this tree's python/.
sys.path.append(str(Path(__file__).resolve().parents[1] / "python"))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from apaphasedac import measure  # noqa: E402
from apaphasedac.measure import MeasureError  # noqa: E402

DEFAULT_RUN = Path("build/signoff/apaphasedac")
DEFAULT_OUT = Path("doc")
SIZE = (5.0, 3.2)
DPI = 100
LEVEL = "extracted array, transistor level"

# linearity bench load line
RLOAD = 50e3
VLOAD = 1.0
OFF_LINE = 25e-3
# settle bench code edge
EDGE = 2e-6
ZOOM = 50e-9

CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}
CORNER_COLOUR = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}


class PlotError(Exception):
    pass


# run folder

def _bench(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run holds no {bench} bench")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise PlotError(f"{folder} holds no run folders")
    return runs


def _corner_key(path):
    return (CORNER_ORDER.get(path.name, len(CORNER_ORDER)), path.name)


def _corner_runs(run, bench):
    return sorted(_bench(run, bench), key=_corner_key)


def _colour(corner):
    return CORNER_COLOUR.get(corner, "tab:gray")


def conditions(folder):
    """Supply and temperature of a deck, such as '1.62 V, 0 C', or ''.

    They come from the first line of run.sp ('* run at ss, 1.62 V, 0 C, ...'). The result is only
    a label, and a run.sp without that line gives '' rather than an error.
    """
    deck = Path(folder) / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        return ""
    match = re.match(r"\*\s*run at\s+[^,]+,\s*([^,]+V),\s*([^,]+C)\b", first)
    return f"{match.group(1).strip()}, {match.group(2).strip()}" if match else ""


def _corner_label(folder):
    where = conditions(folder)
    return f"{folder.name} ({where})" if where else folder.name


def printed_figures(path):
    """The `name = number` lines that a bench printed, as {name: value}."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: not finite: {line!r}")
        figures[match.group(1)] = value
    return figures


# linearity

def read_linearity(folder):
    """(codes, DNL, INL) in LSB of one linearity run. DNL[k] is the step from code k to k + 1.

    Runs that summed code 0 and each bit alone hold their points; older runs hold a 256-code sweep.
    """
    points = Path(folder) / measure.BIT_POINTS
    if points.exists():
        current = measure.bit_point_currents(points, RLOAD, VLOAD, OFF_LINE)
        codes = list(range(measure.CODES + 1))
    else:
        volts, (current,) = measure.read_wrdata(Path(folder) / "linearity.dat", 1)
        codes = measure.codes_on_load_line(volts, RLOAD, VLOAD)
    dnl, inl = measure.linearity(current)
    return codes, dnl, inl


def load_linearity(run):
    """All linearity runs as [(folder, codes, dnl, inl)]. Each folder needs its linearity.dat."""
    return [(folder, *read_linearity(folder)) for folder in _bench(run, "linearity")]


def worst_linearity(runs):
    """The run with the largest |DNL|. A tie goes to the first name, whatever the order given."""
    if not runs:
        raise PlotError("no linearity runs to pick the worst from")
    return min(runs, key=lambda item: (-abs(measure.worst(item[2])), Path(item[0]).name))


def _sample_label(folder):
    match = re.fullmatch(r"([a-z]+)_sample_(\d+)", folder.name)
    name = f"{match.group(1)} sample {match.group(2)}" if match else folder.name
    where = conditions(folder)
    return f"{name} ({where})" if where else name


def plot_linearity(runs, out, label):
    folder, codes, dnl, inl = worst_linearity(runs)
    all_dnl = np.array([item[2] for item in runs])
    all_inl = np.array([item[3] for item in runs])
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    steps = np.array(codes[1:])
    if len(runs) > 1:
        top.fill_between(steps, all_dnl.min(0), all_dnl.max(0), color="0.85", lw=0,
                         label=f"all {len(runs)} runs")
        bottom.fill_between(codes, all_inl.min(0), all_inl.max(0), color="0.85", lw=0)
    top.plot(steps, dnl, color="tab:blue", lw=0.8, label=folder.name)
    bottom.plot(codes, inl, color="tab:red", lw=0.8)
    worst_dnl, worst_inl = measure.worst(dnl), measure.worst(inl)
    top.text(0.99, 0.95, f"worst |DNL| {abs(worst_dnl):.3f} LSB", transform=top.transAxes,
             ha="right", va="top")
    bottom.text(0.99, 0.95, f"worst |INL| {abs(worst_inl):.3f} LSB", transform=bottom.transAxes,
                ha="right", va="top")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code (DNL: step from code - 1)")
    bottom.set_xlim(0, 255)
    top.legend(loc="lower left", ncol=2)
    for axes in (top, bottom):
        axes.axhline(0, color="0.5", lw=0.5)
        axes.grid(alpha=0.3)
    _finish(fig, f"DNL/INL, worst of {len(runs)}: {_sample_label(folder)}, {LEVEL}", label,
            out / "plot_linearity.png")
    return folder


# full scale over temperature and supply

TRIM_RUN = re.compile(r"(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)")


def load_fullscale(run):
    """{corner: [(temp C, vdd V, full scale uA, trim code)]} from each trim run's printed lines."""
    corners = {}
    for folder in _bench(run, "trim"):
        match = TRIM_RUN.fullmatch(folder.name)
        if not match:
            raise PlotError(f"{folder}: not a CORNER_temp_T_vdd_V trim run folder")
        logs = [folder / name for name in ("command.log", "run.log") if (folder / name).exists()]
        if not logs:
            raise PlotError(f"{folder} holds no command.log or run.log with the trim's printed lines")
        figures = printed_figures(logs[0])
        if "fs_here_ua" not in figures:
            raise PlotError(f"{logs[0]} prints no fs_here_ua")
        code = figures.get("trim_code")
        corners.setdefault(match.group("corner"), []).append(
            (float(match.group("temp")), float(match.group("vdd")), figures["fs_here_ua"], code))
    return dict(sorted(corners.items(), key=lambda item: (CORNER_ORDER.get(item[0], 9), item[0])))


def plot_fullscale(corners, out, label):
    fig, axes = plt.subplots(1, len(corners), sharey=True, figsize=SIZE, squeeze=False)
    supplies = sorted({vdd for points in corners.values() for _, vdd, _, _ in points})
    # Open markers grow with each supply to keep every curve visible, because the supplies barely
    # move the full scale.
    markers = "os^vD<>"
    styles = ["-", "--", ":", "-.", "-", "--", ":"]
    for ax, (corner, points) in zip(axes[0], corners.items()):
        for k, vdd in enumerate(supplies):
            line = sorted((temp, fs) for temp, v, fs, _ in points if v == vdd)
            if line:
                ax.plot(*zip(*line), marker=markers[k % 7], ls=styles[k % 7], ms=3.5 + 1.5 * k,
                        lw=1, color=_colour(corner), mfc=_colour(corner) if k == 0 else "none",
                        label=f"{vdd:g} V")
        codes = sorted({int(code) for _, _, _, code in points if code is not None})
        trim = f", trim {'/'.join(map(str, codes))}" if codes else ""
        ax.set_title(f"{corner}{trim}", fontsize=7, pad=2)
        ax.axhline(10, color="0.5", lw=0.5)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("full scale at code 255 (uA)")
    axes[0][-1].legend(loc="best", title="VDD", title_fontsize=6)
    _finish(fig, f"Trimmed full scale (trim at 27 C, 1.8 V): {LEVEL}, " + "/".join(corners),
            label, out / "plot_fullscale.png")


# 0 to 255 step

def load_settle(run):
    """[(folder, time s, vout V)] of each corner's settle run."""
    return [(folder, *_one_vector(folder / "settle.dat")) for folder in _corner_runs(run, "settle")]


def _one_vector(path):
    time, (value,) = measure.read_wrdata(path, 1)
    return np.array(time), np.array(value)


def plot_step(runs, out, label):
    fig, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.15]})
    notes = []
    for folder, time, vout in runs:
        colour = _colour(folder.name)
        before = measure.value_at(list(time), list(vout), EDGE)
        lsb = (before - vout[-1]) / measure.CODES
        if not abs(lsb) > 0:
            raise PlotError(f"{folder / 'settle.dat'}: the output does not step")
        peak, _ = measure.glitch(list(time), list(vout), EDGE, vout[-1])
        notes.append(f"{folder.name}: {peak / abs(lsb):.2f} LSB")
        whole.plot((time - EDGE) * 1e6, vout, color=colour, lw=1, label=_corner_label(folder))
        near = (time >= EDGE - 0.1 * ZOOM) & (time <= EDGE + ZOOM)
        # In LSB against the code-0 level. The step falls, which puts a wrong-way glitch upward.
        zoom.plot((time[near] - EDGE) * 1e9, (vout[near] - before) / abs(lsb), color=colour, lw=1)
    whole.set_xlim(-1, 5)
    whole.set_xlabel("time from code edge (us)")
    whole.set_ylabel("output voltage (V)")
    whole.legend(loc="upper right", fontsize=5.5)
    zoom.set_xlim(-0.1 * ZOOM * 1e9, ZOOM * 1e9)
    zoom.set_xlabel("time from code edge (ns)")
    zoom.set_ylabel("output - code-0 level (LSB)")
    zoom.text(0.98, 0.97, "wrong-way peak\n" + "\n".join(notes), transform=zoom.transAxes,
              ha="right", va="top", fontsize=6)
    for ax in (whole, zoom):
        ax.axvline(0, color="0.5", lw=0.5)
        ax.grid(alpha=0.3)
    zoom.axhline(0, color="0.5", lw=0.5)
    # The inset shows the wrong-way glitch itself, a tenth of an LSB in the first nanosecond.
    inset = zoom.inset_axes([0.13, 0.07, 0.5, 0.36])
    for folder, time, vout in runs:
        before = measure.value_at(list(time), list(vout), EDGE)
        lsb = abs(before - vout[-1]) / measure.CODES
        near = (time >= EDGE - 0.5e-9) & (time <= EDGE + 3e-9)
        inset.plot((time[near] - EDGE) * 1e9, (vout[near] - before) / lsb, color=_colour(folder.name),
                   lw=0.8, marker=".", ms=2)
    inset.set_xlim(-0.5, 3)
    inset.set_ylim(-0.3, 0.15)
    inset.set_title("first 3 ns", fontsize=5, pad=1)
    inset.axhline(0, color="0.5", lw=0.5)
    inset.tick_params(labelsize=5, pad=1)
    inset.set_xlabel("ns", fontsize=5, labelpad=0)
    inset.set_ylabel("LSB", fontsize=5, labelpad=0)
    inset.grid(alpha=0.3)
    _finish(fig, f"Code 0 to 255 into 50 kOhm to 1 V: {LEVEL}, "
            + "/".join(folder.name for folder, _, _ in runs), label, out / "plot_step.png")


# full scale over trim codes

def read_trim_sweep(folder):
    currents = measure.read_trim_sweep(Path(folder) / "trim_sweep.txt")
    measure.trim_steps(currents)  # raises unless 32 positive readings
    return currents


def load_trim_sweep(run):
    return [(folder, read_trim_sweep(folder)) for folder in _corner_runs(run, "trim_sweep")]


def plot_trim(runs, out, label):
    fig, ax = plt.subplots(figsize=SIZE)
    for folder, currents in runs:
        ax.plot(range(len(currents)), np.array(currents) * 1e6, marker="o", ms=2.5, lw=1,
                color=_colour(folder.name), label=_corner_label(folder))
    ax.axhline(10, color="0.5", lw=0.5)
    ax.axvline(measure.TRIM_CENTRE, color="0.5", lw=0.5, ls=":")
    ax.set_xlim(0, measure.TRIM_CODES - 1)
    ax.set_xlabel("trim code")
    ax.set_ylabel("full scale at code 255 (uA)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left")
    _finish(fig, f"Full scale over the 32 trim codes: {LEVEL}, "
            + "/".join(folder.name for folder, _ in runs), label, out / "plot_trim.png")


# start-up from zero

def load_startup(run):
    """[(folder, time, iout A, supply time, supply V)] of each corner's start-up run."""
    runs = []
    for folder in _corner_runs(run, "startup"):
        time, (current, _bias, _cascode, _ngate, _pgate_drop) = measure.read_wrdata(
            folder / "startup.dat", 5)
        vectors = measure.read_raw(folder / "startup_nodes.raw")
        for name in ("time", "v(vdd_n)"):
            if name not in vectors:
                raise PlotError(f"{folder / 'startup_nodes.raw'} holds no vector {name}")
        runs.append((folder, np.array(time), np.array(current),
                     np.array(vectors["time"]), np.array(vectors["v(vdd_n)"])))
    return runs


def plot_startup(runs, out, label):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                      gridspec_kw={"height_ratios": [1, 1.6]})
    for folder, time, current, supply_time, supply in runs:
        colour = _colour(folder.name)
        top.plot(supply_time * 1e6, supply, color=colour, lw=1, label=_corner_label(folder))
        bottom.plot(time * 1e6, current * 1e6, color=colour, lw=1)
    top.set_ylabel("VDD (V)")
    top.legend(loc="lower right", fontsize=5.5)
    bottom.set_ylabel("output current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, max(time[-1] for _, time, _, _, _ in runs) * 1e6)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    bottom.axhline(10, color="0.5", lw=0.5)
    _finish(fig, f"Start-up from 0 V, code 255, 50 kOhm + 1 pF: {LEVEL}, "
            + "/".join(folder.name for folder, *_ in runs), label, out / "plot_startup.png")


# the carry edges against their ideal, and the full-scale edges' wrong-way excursion

EDGE_CODES = (127, 128, 127, 0, 255, 0)
EDGE_START = 2e-6
EDGE_HOLD = 4e-6
EDGE_WINDOW = 2e-6
CARRY = ((127, 128), (128, 127))
FULL_SCALE = ((0, 255), (255, 0))
# the full-scale excursion lasts a few ns; the window shown after those edges
WRONG_WAY_SHOWN = 60e-9


def load_edges(run):
    """[(folder, figures, time s, vout V, operating points)] of each corner's edge run."""
    runs = []
    for folder in _corner_runs(run, "edges"):
        # the figures are the post's, in post.log
        figures = printed_figures(folder / "post.log")
        for name in ("glitch_impulse_pvs", "glitch_wrong_way_lsb"):
            if name not in figures:
                raise PlotError(f"{folder / 'post.log'} holds no {name}")
        time, vout = _one_vector(folder / "edges.dat")
        runs.append((folder, figures, time, vout, measure.read_operating_points(folder / "edges_op.txt")))
    return runs


def worst_edges(runs, figure="glitch_impulse_pvs"):
    """The run with the largest `figure`."""
    return max(runs, key=lambda entry: entry[1][figure])


def ideal_edge(time, vout, edge, before, after, points):
    """The measurement's ideal step for one edge, on `time` (V); `vout` is the output on `time`."""
    tau = points[after][1] / points[after][2]
    t0 = edge
    if abs(after - before) > measure.ALIGN_ABOVE_CODES:
        half = measure.crossing_time(list(time), list(vout), edge, edge + EDGE_WINDOW,
                                     0.5 * (points[before][0] + points[after][0]),
                                     points[after][0] > points[before][0])
        t0 = half - tau * math.log(2)
    return np.array([measure.single_pole(t, points[before][0], points[after][0], t0, tau) for t in time])


def wrong_way(time, vout, edge, before, after, points):
    """Excursion of the output beyond its level at the edge, against the step (V, 0 where none)."""
    start = measure.value_at(list(time), list(vout), edge)
    direction = 1.0 if points[after][0] > points[before][0] else -1.0
    return np.where(time >= edge, np.maximum(0.0, -direction * (vout - start)), 0.0), start


def plot_edges(runs, out, label):
    carry_run = worst_edges(runs, "glitch_impulse_pvs")
    full_run = worst_edges(runs, "glitch_wrong_way_lsb")
    fig, axes = plt.subplots(2, 4, figsize=(SIZE[0] * 1.6, SIZE[1] * 1.3))
    steps = list(zip(EDGE_CODES, EDGE_CODES[1:]))
    for column, judged in enumerate(CARRY + FULL_SCALE):
        folder, figures, time, vout, points = carry_run if judged in CARRY else full_run
        lsb = abs(points[0][0] - points[measure.CODES][0]) / measure.CODES
        edge = EDGE_START + steps.index(judged) * EDGE_HOLD
        before, after = judged
        top, bottom = axes[0, column], axes[1, column]
        if judged in CARRY:
            near = (time >= edge - 0.05e-6) & (time <= edge + EDGE_WINDOW)
            t, v = time[near], vout[near]
            ideal = ideal_edge(t, v, edge, *judged, points)
            top.plot((t - edge) * 1e6, v, color="black", lw=1, label="output")
            top.plot((t - edge) * 1e6, ideal, color="tab:red", lw=0.8, ls="--", label="ideal")
            bottom.plot((t - edge) * 1e6, np.where(t >= edge, (v - ideal) / lsb, 0.0), color="black", lw=0.8)
            area = figures.get(f"impulse_{before}_{after}_pvs", float("nan"))
            peak = figures.get(f"peak_{before}_{after}_lsb", float("nan"))
            bottom.set_title(f"{area:.0f} pV.s, peak {peak:.1f} LSB", fontsize=6)
            bottom.set_xlabel("time from code edge (us)")
        else:
            near = (time >= edge - 5e-9) & (time <= edge + WRONG_WAY_SHOWN)
            t, v = time[near], vout[near]
            excursion, start = wrong_way(t, v, edge, *judged, points)
            top.plot((t - edge) * 1e9, v, color="black", lw=1, label="output")
            top.axhline(start, color="tab:red", lw=0.8, ls="--", label="level at the edge")
            bottom.plot((t - edge) * 1e9, excursion / lsb, color="black", lw=0.8)
            peak = figures.get(f"wrong_way_{before}_{after}_lsb", float("nan"))
            area = figures.get(f"wrong_way_{before}_{after}_pvs", float("nan"))
            bottom.set_title(f"wrong way {peak:.1f} LSB, {area:.0f} pV.s", fontsize=6)
            bottom.set_xlabel("time from code edge (ns)")
        top.set_title(f"{before} to {after}, {_corner_label(folder)}", fontsize=7)
        for ax in (top, bottom):
            ax.axvline(0, color="0.5", lw=0.5)
            ax.grid(alpha=0.3)
    axes[0, 0].set_ylabel("output voltage (V)")
    axes[1, 0].set_ylabel("output - ideal (LSB)")
    axes[1, 2].set_ylabel("wrong-way excursion (LSB)")
    axes[0, 0].legend(loc="best", fontsize=5.5)
    axes[0, 2].legend(loc="best", fontsize=5.5)
    _finish(fig, f"Major carry against the ideal step (corner with the largest area) and full-scale "
            f"edges' wrong-way excursion (largest): {LEVEL}", label, out / "plot_edges.png")
    return f"{carry_run[0].name} (carry), {full_run[0].name} (full scale)"


# drawing

def _style():
    plt.rcParams.update({
        "font.size": 7, "axes.titlesize": 7.5, "axes.labelsize": 7, "legend.fontsize": 6,
        "xtick.labelsize": 6.5, "ytick.labelsize": 6.5, "legend.frameon": False,
    })


def _finish(fig, title, label, path):
    fig.suptitle(title, fontsize=7.5, y=0.985)
    fig.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=5.5, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 0.96), pad=0.4)
    fig.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from one sign-off run")
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="sign-off output folder")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for the PNGs")
    parser.add_argument("--label", help="footer naming the run (default: its folder)")
    args = parser.parse_args(argv)
    label = args.label if args.label is not None else f"sign-off run in {args.run}"
    try:
        if not args.run.is_dir():
            raise PlotError(f"no run folder {args.run}")
        if not args.out.is_dir():
            raise PlotError(f"no output folder {args.out}")
        # Read every input first, so that a missing or unreadable one stops the script with a
        # message and a non-zero exit before any PNG is written.
        linearity = load_linearity(args.run)
        fullscale = load_fullscale(args.run)
        settle = load_settle(args.run)
        trim_sweep = load_trim_sweep(args.run)
        startup = load_startup(args.run)
        edges = load_edges(args.run)
        _style()
        worst = plot_linearity(linearity, args.out, label)
        print(f"linearity: worst |DNL| in {worst}")
        plot_fullscale(fullscale, args.out, label)
        plot_step(settle, args.out, label)
        plot_trim(trim_sweep, args.out, label)
        plot_startup(startup, args.out, label)
        print(f"edges: drawn at {plot_edges(edges, args.out, label)}")
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
