"""Input offset by device group (design review T17).

Each group keeps its mismatch and every other device has it switched off (the kit's mm_ok=0), in copies
of the schematic netlists. The trip bench then runs over the same seeds at tt, and the sigma of each
group's offsets is its contribution; added in quadrature they should give the sigma with every device's
mismatch on. The kit draws for a seed in instance order, so a sample's draws differ from group to group
and only the sigmas compare.

    python3 -m sorrel_trip.attribution netlists BUILD_DIR     write the netlist copies (attribution/*.toml read them)
    python3 -m sorrel_trip.attribution table RUN_DIR... --whole RUN_DIR    sigma of each run's offsets, as a table
"""
import argparse
import math
import re
import sys
from pathlib import Path

from sorrel_trip.ripple_sweep import figures

CELLS = ["preamp", "clkgen", "strongarm", "srlatch"]
# ngspice prints "doAnalyses: pause requested" at every stop of the bench's search, which is no reason
VOID = re.compile(r"^(?:doAnalyses:(?! pause requested)|Error:)(.*)$", re.M)
KIT_DEVICES = re.compile(r"\b(sg13_hv_nmos|sg13_hv_pmos|npn13G2|rppd|cap_cmim)\b")

# group: cell and instance names; "rest" is every kit device that no other group names
GROUPS = {
    "pair": {"preamp": {"XM1", "XM2"}},
    "loads": {"preamp": {"XRL1A", "XRL1B", "XRL2A", "XRL2B"}},
    "npn": {"preamp": {"XQ1", "XQ2"}},
    "latch": {"strongarm": None},
}


def in_group(group, cell, name):
    if group == "rest":
        return not any(in_group(other, cell, name) for other in GROUPS)
    names = GROUPS[group].get(cell, set())
    return names is None or name in names


def without_mismatch(text, group, cell):
    """The netlist with mm_ok=0 on every kit device outside the group."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and KIT_DEVICES.search(line) and not in_group(group, cell, words[0]):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlists(source, build):
    for group in [*GROUPS, "rest"]:
        folder = build / group
        folder.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            text = (source / f"{cell}.spice").read_text()
            (folder / f"{cell}.spice").write_text(without_mismatch(text, group, cell))


def offsets(run_dir):
    """Each sample's offset from the trip bench's own output, and the runs that the bench or ngspice voided.

    A void run printed an error and no figures; a run that printed neither is an error, and so is a folder
    in which every run is void.
    """
    values, voids = {}, {}
    logs = sorted(Path(run_dir).glob("spec/trip/*_sample_*/run.log"))
    if not logs:
        raise ValueError(f"{run_dir}: no trip runs")
    for log in logs:
        text = log.read_text(errors="replace")
        try:
            values[log.parent.name] = figures(text)["offset_mv"]
        except ValueError as error:
            reason = VOID.search(text)
            if not reason:
                raise ValueError(f"{log}: {error}") from None
            voids[log.parent.name] = reason.group(1).strip()
    if not values:
        raise ValueError(f"{run_dir}: every run is void")
    return values, voids


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    netlists = commands.add_parser("netlists")
    netlists.add_argument("build", type=Path)
    netlists.add_argument("--source", type=Path, default=Path("build/xschem"))
    table = commands.add_parser("table")
    table.add_argument("runs", nargs="+", type=Path, help="one run a device group")
    table.add_argument("--whole", type=Path, required=True, help="the run with every device's mismatch on")
    args = parser.parse_args(argv)
    if args.command == "netlists":
        write_netlists(args.source, args.build)
        return 0
    print("| group | samples | void | sigma (mV) |")
    print("|---|---|---|---|")
    void_lines = []

    def row(run):
        values, voids = offsets(run)
        spread = sigma(list(values.values()))
        print(f"| {run.name} | {len(values)} | {len(voids)} | {spread:.3f} |")
        void_lines.extend(f"- {run.name} {sample}: {reason}" for sample, reason in sorted(voids.items()))
        return spread

    squares = sum(row(run) ** 2 for run in args.runs)
    print(f"| groups in quadrature | | | {math.sqrt(squares):.3f} |")
    row(args.whole)
    if void_lines:
        print()
        print("Void runs, left out of their group's sigma:")
        print()
        print("\n".join(void_lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
