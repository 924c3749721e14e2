"""Datasheet plots, each drawn from a named run folder or record file."""

import argparse
import csv
import math
import re
import sys
import tomllib
from itertools import zip_longest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saccade_ring.trim import F_MAX, TARGET_MHZ  # noqa: E402
from saccade_ring.trim_bench import SWEEP_TEMPS, SWEEP_VDDS  # noqa: E402

LIMITS = ROOT / "signoff" / "saccade_ring.limits.toml"
SOURCES = ("model", "schematic", "extracted", "extracted core")
CONFIG = ROOT / "signoff" / "saccade_ring.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
STYLES = {1.62: ":", 1.8: "-", 1.98: "--"}
WIDTH_IN, DPI = 8.0, 90    # 720 px wide

SWEEP_LINE = re.compile(r"^sweep\s+(\S+)\s+V\s+(\S+)\s+C:\s+(\S+)\s+MHz$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")

# signoff's values.csv says configured (kind models) or layout for a row run on the extracted netlist
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}


class PlotError(ValueError):
    """A record is missing, garbled or incomplete."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what}: {text!r} is not a finite number")
    return value


def _rows(path, columns):
    """Rows of a CSV file that holds at least these columns, with their line numbers."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [name for name in columns if name not in header]
            if missing:
                raise PlotError(f"{path}: no column {', '.join(missing)}")
            rows = []
            for row in reader:
                if None in row or any(row[name] is None for name in columns):
                    raise PlotError(f"{path} line {reader.line_num}: {len(header)} fields expected")
                rows.append((reader.line_num, row))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["name"]: row for row in rows}


# READERS
def read_sweep(log):
    """Sweep points and trimmed codes that the trim bench printed: ({(vdd, temp): MHz}, {name: code})."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    points, figures = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("sweep"):
            match = SWEEP_LINE.match(line)
            if not match:
                raise PlotError(f"{log} line {number}: garbled sweep line {line!r}")
            vdd = _number(match[1], f"{log} line {number}")
            temp = _number(match[2], f"{log} line {number}")
            if (vdd, temp) in points:
                raise PlotError(f"{log} line {number}: {vdd} V {temp} C given twice")
            points[vdd, temp] = _number(match[3], f"{log} line {number}")
        elif match := FIGURE_LINE.match(line):
            figures[match[1]] = match[2]

    grid = {(vdd, float(temp)) for vdd in SWEEP_VDDS for temp in SWEEP_TEMPS}
    missing = sorted(grid - set(points))
    if missing:
        last = text.strip().splitlines()[-1:] or ["empty log"]
        shown = ", ".join(f"{vdd} V {temp:g} C" for vdd, temp in missing[:3])
        raise PlotError(f"{log}: {len(missing)} sweep points missing ({shown}); last line: {last[0]}")
    codes = {}
    for name in ("f_code", "tn_code", "tp_code"):
        if name not in figures:
            raise PlotError(f"{log}: no {name}")
        codes[name] = int(_number(figures[name], f"{log}: {name}"))
    return points, codes


def read_temperature_records(path):
    """f(T) records: {corner: {state: {vdd: [(temp, MHz), ...]}}}, each list in temperature order."""
    found, seen = {}, set()
    for number, row in _rows(path, ("corner", "vdd", "temp_c", "state", "f_mhz")):
        where = f"{path} line {number}"
        corner, state = row["corner"].strip(), row["state"].strip()
        if not corner:
            raise PlotError(f"{where}: no corner")
        if state not in ("untrimmed", "trimmed"):
            raise PlotError(f"{where}: state {state!r} is neither untrimmed nor trimmed")
        vdd, temp = _number(row["vdd"], where), _number(row["temp_c"], where)
        mhz = _number(row["f_mhz"], where)
        if mhz <= 0:
            raise PlotError(f"{where}: frequency {mhz} MHz")
        key = (corner, state, vdd, temp)
        if key in seen:
            raise PlotError(f"{where}: {corner} {state} {vdd} V {temp} C given twice")
        seen.add(key)
        found.setdefault(corner, {}).setdefault(state, {}).setdefault(vdd, []).append((temp, mhz))
    for states in found.values():
        for curves in states.values():
            for points in curves.values():
                points.sort()
    return found


def read_code_records(path):
    """f(F) records: {corner: [(F, MHz), ...]} in code order, each holding both ends of the code range."""
    found = {}
    for number, row in _rows(path, ("corner", "f_code", "f_mhz")):
        where = f"{path} line {number}"
        corner = row["corner"].strip()
        if not corner:
            raise PlotError(f"{where}: no corner")
        code = _number(row["f_code"], where)
        if code != int(code) or not 0 <= code <= F_MAX:
            raise PlotError(f"{where}: F = {row['f_code']} is not a code from 0 to {F_MAX}")
        mhz = _number(row["f_mhz"], where)
        if mhz <= 0:
            raise PlotError(f"{where}: frequency {mhz} MHz")
        points = found.setdefault(corner, {})
        if int(code) in points:
            raise PlotError(f"{where}: {corner} F = {int(code)} given twice")
        points[int(code)] = mhz
    for corner, points in found.items():
        if 0 not in points or F_MAX not in points:
            raise PlotError(f"{path}: {corner} lacks F = 0 or F = {F_MAX}")
    return {corner: sorted(points.items()) for corner, points in found.items()}


def read_run_values(run, rows, corner=None, samples=None):
    """Per-row values of a signoff run folder: ({row: {where: value}}, {netlist}).

    With samples, every row must hold samples 1 to N at the corner and nothing else there.
    """
    path = Path(run) / "spec" / "values.csv"
    found, netlists = {name: {} for name in rows}, set()
    for number, row in _rows(path, ("row", "where", "value", "netlist")):
        if row["row"] not in found:
            continue
        where = f"{path} line {number}"
        place = row["where"].strip()
        if samples is not None:
            match = SAMPLE_WHERE.match(place)
            if not match:
                if place.split()[:1] == [corner]:
                    raise PlotError(f"{where}: {place!r} is no mismatch sample")
                continue
            if match[1] != corner:
                continue
            place = int(match[2])
        elif corner is not None and place != corner:
            continue
        if place in found[row["row"]]:
            raise PlotError(f"{where}: {row['row']} at {place} given twice")
        found[row["row"]][place] = _number(row["value"], where)
        netlists.add(row["netlist"].strip())

    for name, values in found.items():
        if not values:
            raise PlotError(f"{path}: no {name} values" + (f" at {corner}" if corner else ""))
        if samples is not None and sorted(values) != list(range(1, samples + 1)):
            raise PlotError(f"{path}: {name} holds {len(values)} samples at {corner}, not samples 1 to {samples}")
    return found, netlists


def core_is_extracted(config=CONFIG):
    """Whether the configuration simulates ring_core from its layout, extracted with its capacitance."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return any(cell.get("name") == "ring_core" and cell.get("layout") and cell.get("parasitics") == "c"
               for cell in cells)


def check_source(netlists, source, run, config=CONFIG):
    # signoff calls a whole-circuit row schematic while any block in it is, so the extracted
    # core beside schematic blocks is told by the configuration
    if source == "extracted core":
        if netlists != {"schematic"} or not core_is_extracted(config):
            raise PlotError(f"{run} ran on {', '.join(sorted(netlists))}, and {config} does not extract "
                            "ring_core in a whole-circuit run, so it is not the extracted core")
        return
    named = {NETLISTS.get(netlist, netlist) for netlist in netlists}
    if named != {source}:
        raise PlotError(f"{run} ran on {', '.join(sorted(netlists))}, not on the {source}")


def worst(values, high=True):
    """The worst sample (key, value): the highest, or with high=False the lowest."""
    pick = max if high else min
    return pick(values.items(), key=lambda item: item[1])


# PLOTS
def _figure(height_in, panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(1, panels, figsize=(WIDTH_IN, height_in), dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def _save(figure, caption, out, legend=()):
    from io import BytesIO

    import matplotlib.pyplot as plt
    from PIL import Image

    lines = caption.count("\n") + 1
    bottom = 0.03 + 0.04 * lines
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom")
    if legend:
        columns = (len(legend) + 1) // 2
        figure.legend(handles=list(legend), loc="lower center", ncol=columns, frameon=False,
                      bbox_to_anchor=(0.5, bottom), handlelength=2.5)
        bottom += 0.12
    figure.tight_layout(rect=(0, bottom, 1, 1))
    buffer = BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # Saved with a 64-colour palette, because the temperature plot in RGBA came near 80 kB
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(64).save(out, optimize=True)


def plot_temperature(run, records, source, label, out, corners=CORNERS):
    """Before trim from the model records, after trim from the trim bench's sweeps of the run."""
    from matplotlib.lines import Line2D

    sweeps = {}
    for corner in corners:
        sweeps[corner] = read_sweep(Path(run) / "spec" / "trim" / corner / "command.log")
    _, netlists = read_run_values(run, ["trim_nominal_supply"])
    check_source(netlists, source, run)
    untrimmed = {}
    for corner, states in read_temperature_records(records).items():
        if corner in corners and "untrimmed" in states:
            untrimmed[corner] = states["untrimmed"]
    lacking = [corner for corner in corners if corner not in untrimmed]
    if lacking:
        raise PlotError(f"{records}: no untrimmed records at {', '.join(lacking)}")

    rows = limits()
    nominal = rows["trim_nominal_supply"]["max"] / 100
    full = rows["trim_full_range"]["max"] / 100
    figure, (before, after) = _figure(3.8, 2)
    legend = []
    for corner in corners:
        for vdd, points in sorted(untrimmed[corner].items()):
            temps, mhz = zip(*points)
            before.plot(temps, mhz, STYLES.get(vdd, "-."), color=COLOURS.get(corner), lw=1)
        points, codes = sweeps[corner]
        for vdd in SWEEP_VDDS:
            temps = [float(temp) for temp in SWEEP_TEMPS]
            after.plot(temps, [points[vdd, temp] for temp in temps], STYLES[vdd], color=COLOURS.get(corner),
                       lw=1, marker=".", ms=3)
        legend.append(Line2D([], [], color=COLOURS.get(corner), lw=1,
                             label=f"{corner}: F = {codes['f_code']}, TN = {codes['tn_code']}, TP = {codes['tp_code']}"))

    after.axhspan(TARGET_MHZ * (1 - nominal), TARGET_MHZ * (1 + nominal), color="0.9", zorder=0)
    for sign in (-1, 1):
        after.axhline(TARGET_MHZ * (1 + sign * full), color="0.5", lw=0.8, ls="-.")
    before.set_title("before trim (TN = TP = 0), model")
    after.set_title(f"after trim, {source}")
    for axis in (before, after):
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("f (MHz)")
        axis.grid(True, lw=0.3)
    supplies = [Line2D([], [], ls=style, color="0.3", lw=1, label=f"{vdd:.2f} V") for vdd, style in STYLES.items()]

    # corners on the first row of the legend, supplies on the second
    legend = [handle for pair in zip_longest(legend, supplies) for handle in pair if handle]
    _save(figure, f"After trim: trim bench sweeps, {label} ({source}). Shaded {100 * nominal:g}% at 1.8 V, "
          f"dash-dot {100 * full:g}%.\nBefore trim: model records {records} (model).", out, legend)


def plot_code(records, source, label, out):
    curves = read_code_records(records)
    rows = limits()
    figure, (axis,) = _figure(3.2)
    for corner, points in curves.items():
        codes, mhz = zip(*points)
        axis.plot(codes, mhz, color=COLOURS.get(corner), lw=1, label=corner)
    axis.axhline(TARGET_MHZ, color="0.5", lw=0.8, ls=":")
    axis.plot([0], [rows["span_low"]["max"]], "v", color="k", ms=4, label="span limits (tt)")
    axis.plot([F_MAX], [rows["span_high"]["min"]], "^", color="k", ms=4)
    axis.set_xlim(-3, F_MAX + 3)
    axis.set_xlabel("F")
    axis.set_ylabel("f (MHz)")
    axis.set_title(f"f against F, TN = TP = 0, {source}")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper left")
    _save(figure, f"Run: {label} ({source}).", out)


def phase_summary(spacing, low, high, spacing_max, duty_min, duty_max):
    """Worst spacing error and duty cycles over the samples, with how many samples miss each bound."""
    return {
        "spacing": worst(spacing),
        "spacing_over": sum(value > spacing_max for value in spacing.values()),
        "duty_low": worst(low, high=False),
        "duty_high": worst(high),
        "duty_outside": sum(low[k] < duty_min or high[k] > duty_max for k in low),
    }


def plot_phases(run, source, label, out, corner="tt", samples=40):
    names = ("phase_spacing", "duty_cycle_min", "duty_cycle_max")
    values, netlists = read_run_values(run, names, corner, samples)
    check_source(netlists, source, run)
    rows = limits()
    spacing_max = rows["phase_spacing"]["max"]
    duty_min, duty_max = rows["duty_cycle_min"]["min"], rows["duty_cycle_max"]["max"]
    spacing, low, high = (values[name] for name in names)
    summary = phase_summary(spacing, low, high, spacing_max, duty_min, duty_max)
    order = list(range(1, samples + 1))

    figure, (left, right) = _figure(3.2, 2)
    left.plot(order, [spacing[k] for k in order], "o", ms=3, color="tab:blue")
    left.axhline(spacing_max, color="tab:red", lw=0.8)
    sample, value = summary["spacing"]
    left.set_title(f"spacing error, worst {value:.2f} deg (sample {sample}), "
                   f"{summary['spacing_over']} of {samples} over")
    left.set_ylabel("|spacing - 45 deg| (deg)")
    left.set_ylim(bottom=0)

    right.vlines(order, [low[k] for k in order], [high[k] for k in order], color="tab:blue", lw=1.5)
    for bound in (duty_min, duty_max):
        right.axhline(bound, color="tab:red", lw=0.8)
    (low_sample, lowest), (high_sample, highest) = summary["duty_low"], summary["duty_high"]
    right.set_title(f"duty cycle {lowest:.2f}% (sample {low_sample}) to {highest:.2f}% "
                    f"(sample {high_sample}), {summary['duty_outside']} outside")
    right.set_ylabel("duty cycle of P0 to P7 (%)")
    for axis in (left, right):
        axis.set_xlabel(f"sample at {corner}")
        axis.grid(True, lw=0.3)
    _save(figure, f"Phases over {samples} fixed-seed samples at {corner}: {label} ({source}).", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    temperature = commands.add_parser("temperature", help="f against temperature before and after trim")
    temperature.add_argument("run", type=Path, help="folder holding spec/trim/CORNER/command.log")
    temperature.add_argument("--untrimmed", type=Path, required=True,
                             help="model records with columns corner,vdd,temp_c,state,f_mhz")
    temperature.add_argument("--corners", default=",".join(CORNERS))
    code = commands.add_parser("code", help="f against F")
    code.add_argument("records", type=Path, help="CSV with columns corner,f_code,f_mhz")
    phases = commands.add_parser("phases", help="spacing error and duty cycle over the mismatch set")
    phases.add_argument("run", type=Path, help="folder holding spec/values.csv of a phases run")
    phases.add_argument("--corner", default="tt")
    phases.add_argument("--samples", type=int, default=40)
    for command in (temperature, code, phases):
        command.add_argument("--source", choices=SOURCES, required=True)
        command.add_argument("--label", help="the run as the caption names it (by default the folder)")
        command.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.plot == "temperature":
            plot_temperature(args.run, args.untrimmed, args.source, args.label or str(args.run), args.out,
                             args.corners.split(","))
        elif args.plot == "code":
            plot_code(args.records, args.source, args.label or str(args.records), args.out)
        else:
            plot_phases(args.run, args.source, args.label or str(args.run), args.out, args.corner, args.samples)
    except PlotError as error:
        sys.exit(f"plots: {error}")
    print(f"written {args.out}")


if __name__ == "__main__":
    main()
