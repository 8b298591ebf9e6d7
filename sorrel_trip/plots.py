"""The datasheet's plots, drawn from the runs' own output.

    python3 -m sorrel_trip.plots OUT_DIR [--runs doc/runs] [--delay CSV] [--only NAME,...]
    python3 -m sorrel_trip.plots powerup-record RUN_DIR WORK_DIR CSV
"""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from sorrel_trip.rerun import run_deck

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sorrel_trip.limits.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE_IN = (6.4, 4.0)
DPI = 100
PLOTS = ("delay_vs_overdrive", "ripple_shift", "powerup_cm")

# the trip bench's five interleaved searches meet ripple edges 5 ns apart, so the edge nearest a clock
# edge lies within 2.5 ns of it
RIPPLE_EDGE_SPACING_NS = 5.0

CYCLES = 100
FIRST_JUDGED_CYCLE = 10
RECORD = "cm_record.txt"
STARTS = {1: "supply ramp", 2: "cmfb held to cycle 1"}
RECORD_LINES = """\
  let cm_signed = (v(xdut.pre_p) + v(xdut.pre_n)) / 2 - v(xdut.vset)
  let cycle = 1
  while cycle <= {cycles}
    let t_sample = tfirst_c + (cycle - 1) * tclk_c - 1n
    set t_sample = $&t_sample
    let cm_at = 1e9
    meas tran cm_at find cm_signed at=$t_sample
    if cm_at > 1e8
      echo $start $&cycle void >> {record}
    else
      let cm_mv = 1000 * cm_at
      echo $start $&cycle $&cm_mv >> {record}
    end
    let cycle = cycle + 1
  end
"""


def limit(name):
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["name"] == name:
            return row["max"]
    raise ValueError(f"{LIMITS}: no row {name}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def whole(text, where):
    value = number(text, where)
    if value != int(value):
        raise ValueError(f"{where}: {text!r} is not a whole number")
    return int(value)


def read_table(path, columns):
    """Rows of a CSV file as dicts, each with its line number; a missing file or column is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)} in the header")
        rows = []
        for row in reader:
            if None in row.values() or None in row:
                raise ValueError(f"{path} line {reader.line_num}: {len(reader.fieldnames)} fields expected")
            rows.append((reader.line_num, row))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


# delay against overdrive

def read_delay(path):
    """{(corner, view): [(overdrive_mv, delay_ns)]}, sorted by overdrive."""
    series = {}
    for line, row in read_table(path, ("corner", "overdrive_mv", "delay_ns", "view")):
        where = f"{path} line {line}"
        if row["view"] not in ("model", "extracted"):
            raise ValueError(f"{where}: view {row['view']!r} is neither model nor extracted")
        overdrive = number(row["overdrive_mv"], f"{where}, overdrive_mv")
        delay = number(row["delay_ns"], f"{where}, delay_ns")
        if overdrive <= 0 or delay <= 0:
            raise ValueError(f"{where}: overdrive and delay must be positive")
        series.setdefault((row["corner"], row["view"]), []).append((overdrive, delay))
    return {key: sorted(points) for key, points in series.items()}


def plot_delay(series, path):
    figure, axes = new_figure()
    for corner in sorted({corner for corner, _ in series}, key=corner_order):
        colour = COLOURS.get(corner)
        if (corner, "model") in series:
            x, y = zip(*series[corner, "model"])
            axes.plot(x, y, color=colour, label=f"{corner} model")
        if (corner, "extracted") in series:
            x, y = zip(*series[corner, "extracted"])
            axes.plot(x, y, "o", color=colour, markerfacecolor="none", label=f"{corner} extracted")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 100)
    axes.set_xlabel("input overdrive (mV)")
    axes.set_ylabel(f"clock-to-valid delay (ns), limit {limit('delay'):g} ns at 5 mV")
    axes.legend(fontsize="small")
    save(figure, path)


# trip-point shift against the ripple edge's time

def edge_time(ripple_delay_ns):
    if ripple_delay_ns >= RIPPLE_EDGE_SPACING_NS / 2:
        return ripple_delay_ns - RIPPLE_EDGE_SPACING_NS
    return ripple_delay_ns


def read_ripple(path):
    """{(corner, sample): [(edge_ns, shift_mv)]} of the runs that gave figures, sorted by edge time."""
    series = {}
    for line, row in read_table(path, ("corner", "sample", "ripple_delay_ns", "status", "shift_mv")):
        if row["status"] != "ok":
            continue
        where = f"{path} line {line}"
        delay = number(row["ripple_delay_ns"], f"{where}, ripple_delay_ns")
        shift = number(row["shift_mv"], f"{where}, shift_mv")
        series.setdefault((row["corner"], row["sample"]), []).append((edge_time(delay), shift))
    if not series:
        raise ValueError(f"{path}: no run gave figures")
    return {key: sorted(points) for key, points in series.items()}


def plot_ripple(window, coarse, path):
    corners = sorted({corner for corner, _ in set(window) | set(coarse)}, key=corner_order)
    figure, panels = new_figure(columns=len(corners))
    for axes, corner in zip(panels, corners):
        samples = sorted({sample for name, sample in set(window) | set(coarse) if name == corner}, key=int)
        for index, sample in enumerate(samples):
            colour = f"C{index}"
            if (corner, sample) in window:
                x, y = zip(*window[corner, sample])
                axes.plot(x, y, color=colour, marker=".", markersize=3, linewidth=1, label=f"sample {sample}")
            if (corner, sample) in coarse:
                x, y = zip(*coarse[corner, sample])
                label = None if (corner, sample) in window else f"sample {sample}"
                axes.plot(x, y, "s", color=colour, markerfacecolor="none", markersize=5, label=label)
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_title(corner, fontsize="medium")
        axes.set_xlim(-2.7, 2.7)
        axes.legend(fontsize="small", loc="lower left")
    panels[0].set_ylim(bottom=0)
    panels[0].set_ylabel(f"trip-point shift (mV), limit {limit('ripple_shift'):g} mV")
    figure.supxlabel("ripple edge after the clock edge (ns), lines in 0.1 ns steps, squares in 0.5 ns steps",
                     fontsize="medium")
    save(figure, path)


# output common mode through power-up

def powerup_deck(deck_text, cycles=CYCLES):
    """The power-up deck with lines after its transient that write each start's per-cycle common-mode error."""
    lines = deck_text.splitlines(keepends=True)
    if sum(line.strip() == "foreach start 1 2" for line in lines) != 1:
        raise ValueError("the deck has no single 'foreach start 1 2' loop")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise ValueError("the deck has no single tran line")
    added = RECORD_LINES.format(cycles=cycles, record=RECORD)
    return "".join(lines[:found[0] + 1]) + added + "".join(lines[found[0] + 1:])


def read_record(text, cycles=CYCLES):
    """{start: [cm_error_mv of cycle 1, 2, ...]} from the lines 'start cycle cm_error_mv' the deck wrote."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"record line {line_number}"
        if len(fields) != 3:
            raise ValueError(f"{where}: {line!r} is not 'start cycle cm_error_mv'")
        start = whole(fields[0], where)
        cycle = whole(fields[1], where)
        if fields[2] == "void":
            raise ValueError(f"{where}: no common mode at cycle {cycle} of start {start}")
        found.setdefault(start, {})
        if cycle in found[start]:
            raise ValueError(f"{where}: cycle {cycle} of start {start} written twice")
        found[start][cycle] = number(fields[2], where)
    if set(found) != set(STARTS):
        raise ValueError(f"the record holds starts {sorted(found)}, not {sorted(STARTS)}")
    for start, values in found.items():
        if sorted(values) != list(range(1, cycles + 1)):
            raise ValueError(f"start {start} does not hold exactly cycles 1 to {cycles}")
    return {start: [values[cycle] for cycle in range(1, cycles + 1)] for start, values in sorted(found.items())}


def record_powerup(run_dir, work_dir, corner="tt"):
    """Rerun a signoff run's power-up deck with the record lines added; the record, or an error."""
    run_dir, work_dir = Path(run_dir), Path(work_dir)
    source = run_dir / "spec" / "powerup" / corner
    spiceinit = run_dir / "spice" / ".spiceinit"
    for needed in (source / "run.sp", source / "cells.spice", spiceinit):
        if not needed.is_file():
            raise ValueError(f"{needed} is missing")
    (work_dir / RECORD).unlink(missing_ok=True)
    result = run_deck(work_dir, powerup_deck((source / "run.sp").read_text()), spiceinit, [source / "cells.spice"])
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode}, see {work_dir / 'run.log'}")
    if "cm_error_mv =" not in log:
        raise ValueError(f"the deck gave no cm_error_mv, see {work_dir / 'run.log'}")
    if not (work_dir / RECORD).is_file():
        raise ValueError(f"the run wrote no {RECORD}")
    return read_record((work_dir / RECORD).read_text())


def write_powerup_csv(record, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "start", "cm_error_mv"])
        for start, values in record.items():
            for cycle, value in enumerate(values, 1):
                writer.writerow([cycle, start, f"{value:.4f}"])


def read_powerup(path):
    """{start: [(cycle, cm_error_mv)]} from the power-up CSV."""
    series = {}
    for line, row in read_table(path, ("cycle", "start", "cm_error_mv")):
        where = f"{path} line {line}"
        cycle = whole(row["cycle"], f"{where}, cycle")
        value = number(row["cm_error_mv"], f"{where}, cm_error_mv")
        series.setdefault(row["start"], []).append((cycle, value))
    return {start: sorted(points) for start, points in sorted(series.items())}


def plot_powerup(series, path):
    figure, panels = new_figure(columns=2, sharey=False)
    for start, points in series.items():
        name = STARTS.get(int(start)) if start.isdigit() else None
        label = f"start {start}: {name}" if name else f"start {start}"
        x, y = zip(*points)
        panels[0].plot(x, y, marker=".", markersize=3, linewidth=0.8, label=label)
        judged = [(cycle, value) for cycle, value in points if cycle >= FIRST_JUDGED_CYCLE]
        if judged:
            x, y = zip(*judged)
            panels[1].plot(x, y, ".", markersize=4, label=label)
    for axes in panels:
        axes.axhline(0, color="grey", linewidth=0.8)
    panels[0].set_title("every cycle", fontsize="medium")
    panels[1].set_title(f"from cycle {FIRST_JUDGED_CYCLE}, limit {limit('cm_powerup'):g} mV", fontsize="medium")
    panels[0].set_ylabel("common mode - vset (mV)")
    panels[0].legend(fontsize="small", loc="lower right")
    figure.supxlabel("cycle, sampled 1 ns before its rising clock edge", fontsize="medium")
    save(figure, path)


def new_figure(columns=1, sharey=True):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, panels = pyplot.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, sharey=sharey, squeeze=False)
    for axes in panels[0]:
        axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, panels[0] if columns > 1 else panels[0][0]


def save(figure, path):
    from matplotlib import pyplot
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def make_plots(out_dir, runs_dir, delay_csv=None, only=PLOTS):
    """Read every input first, so that a bad one stops the run before any plot is written."""
    out_dir, runs_dir = Path(out_dir), Path(runs_dir)
    inputs = {}
    if "delay_vs_overdrive" in only:
        inputs["delay_vs_overdrive"] = read_delay(delay_csv or runs_dir / "delay_vs_overdrive.csv")
    if "ripple_shift" in only:
        inputs["ripple_shift"] = (read_ripple(runs_dir / "ripple_sweep_window.csv"),
                                  read_ripple(runs_dir / "ripple_sweep_coarse.csv"))
    if "powerup_cm" in only:
        inputs["powerup_cm"] = read_powerup(runs_dir / "powerup_cm_tt.csv")
    written = []
    for name, data in inputs.items():
        path = out_dir / f"{name}.png"
        if name == "delay_vs_overdrive":
            plot_delay(data, path)
        elif name == "ripple_shift":
            plot_ripple(*data, path)
        else:
            plot_powerup(data, path)
        written.append(path)
    return written


def main(argv):
    if argv[:1] == ["powerup-record"]:
        parser = argparse.ArgumentParser(prog="sorrel_trip.plots powerup-record")
        parser.add_argument("run", type=Path, help="a signoff run folder with spec/powerup/tt/run.sp")
        parser.add_argument("work", type=Path)
        parser.add_argument("csv", type=Path)
        args = parser.parse_args(argv[1:])
        record = record_powerup(args.run, args.work)
        write_powerup_csv(record, args.csv)
        print(f"{sum(len(values) for values in record.values())} cycles written to {args.csv}")
        return 0
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("--runs", type=Path, default=ROOT / "doc" / "runs")
    parser.add_argument("--delay", type=Path, help="delay CSV in place of RUNS/delay_vs_overdrive.csv")
    parser.add_argument("--only", default=",".join(PLOTS))
    args = parser.parse_args(argv)
    only = args.only.split(",")
    unknown = set(only) - set(PLOTS)
    if unknown:
        raise ValueError(f"no plot {', '.join(sorted(unknown))}: choose from {', '.join(PLOTS)}")
    for path in make_plots(args.out, args.runs, args.delay, only):
        print(f"written {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
