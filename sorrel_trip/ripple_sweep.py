"""Trip-point shift against the ripple edge's time (design review R8, S1, T5).

The trip bench puts ripple edges at ripple_delay + 5 j ns after the clock edges of its ten searches, in
both polarities, so one 5 ns span of ripple_delay covers every edge position. This reruns the trip
bench's own decks from a signoff run, on the sample with the largest offset and the one with the largest
shift at each corner, with ripple_delay swept, and writes one CSV line a run.

    python3 -m sorrel_trip.ripple_sweep RUN_DIR OUT_DIR --delays 0,0.5,... [--corners tt,...] [-j N]
"""
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sorrel_trip.rerun import run_deck

FIGURE = re.compile(r"^(offset_mv|shift_mv) = ([-+0-9.eE]+)\s*$", re.M)
SEARCHES = re.compile(r"^ripple searches in mV from the trip point: (.*)$", re.M)
# decks before this revision printed the same searches in volts under a heading that said mV
SEARCHES_IN_VOLTS = re.compile(r"^ripple searches mV from the trip point: (.*)$", re.M)
DELAY = re.compile(r"^\.param ripple_delay=\S+$", re.M)


def figures(log_text):
    """offset_mv and shift_mv that the trip bench printed; a run that printed neither is an error."""
    found = dict((name, float(value)) for name, value in FIGURE.findall(log_text))
    if set(found) != {"offset_mv", "shift_mv"}:
        raise ValueError("the run printed no offset_mv and shift_mv")
    return found


def samples(run_dir, corner):
    """Each sample's figures at one corner, from the trip runs of a signoff run."""
    found = {}
    for log in sorted(Path(run_dir).glob(f"spec/trip/{corner}_sample_*/run.log")):
        k = int(log.parent.name.rsplit("_", 1)[1])
        found[k] = figures(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{run_dir}: no trip runs at {corner}")
    return found


def worst_samples(found):
    """The sample with the largest offset magnitude and the one with the largest shift (one if the same)."""
    by_offset = max(found, key=lambda k: (abs(found[k]["offset_mv"]), -k))
    by_shift = max(found, key=lambda k: (found[k]["shift_mv"], -k))
    return sorted({by_offset, by_shift})


def with_delay(deck_text, delay_ns):
    text, count = DELAY.subn(f".param ripple_delay={delay_ns:g}n", deck_text)
    if count != 1:
        raise ValueError("the deck has no single .param ripple_delay line")
    return text


def run_one(source, spiceinit, folder, delay_ns):
    deck = with_delay((source / "run.sp").read_text(), delay_ns)
    result = run_deck(folder, deck, spiceinit, [source / "cells.spice"])
    searches = SEARCHES.findall(result.stdout) or [
        " ".join(f"{float(value) * 1e3:g}" for value in line.split()) for line in SEARCHES_IN_VOLTS.findall(result.stdout)]
    try:
        found = figures(result.stdout)
    except ValueError:
        return {"status": "void", "offset_mv": "", "shift_mv": "", "searches": searches[0] if searches else ""}
    return {"status": "ok", **found, "searches": searches[0] if searches else ""}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a signoff run folder with spec/trip/*/run.sp")
    parser.add_argument("out", type=Path)
    parser.add_argument("--delays", required=True, help="ripple delays in ns, comma-separated")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--samples", default="", help="corner:k,... in place of the worst two")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args(argv)
    delays = [float(value) for value in args.delays.split(",")]
    spiceinit = args.run / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise ValueError(f"{spiceinit} is missing")
    jobs = []
    for corner in args.corners.split(","):
        chosen = [int(item.split(":")[1]) for item in args.samples.split(",") if item.startswith(corner + ":")]
        for k in chosen or worst_samples(samples(args.run, corner)):
            source = args.run / "spec" / "trip" / f"{corner}_sample_{k}"
            for delay in delays:
                jobs.append((corner, k, delay, source, args.out / f"{corner}_sample_{k}_{delay:g}ns"))
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run_one(job[3], spiceinit, job[4], job[2]), jobs))
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "ripple_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "ripple_delay_ns", "status", "offset_mv", "shift_mv", "searches_mv"])
        for (corner, k, delay, _, _), result in zip(jobs, results):
            writer.writerow([corner, k, f"{delay:g}", result["status"], result["offset_mv"], result["shift_mv"],
                             result["searches"]])
    void = sum(result["status"] != "ok" for result in results)
    print(f"{len(results)} runs, {void} void; written to {args.out / 'ripple_sweep.csv'}")
    return 1 if void else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
