"""Transistor delay at overdrives other than 5 mV, from the delay decks that the model bench ran.

    python3 -m sorrel_trip.delay_points MODEL_RUN OUT_DIR --overdrives 1,20 [--corners tt,...] [-j N]
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sorrel_trip.extract import one_figure
from sorrel_trip.rerun import run_deck

STEPS = {"+": re.compile(r"^(\s*let x = trip \+ )5m$", re.M), "-": re.compile(r"^(\s*let x = trip - )5m$", re.M)}


def with_overdrive(deck_text, overdrive_mv):
    for sign, pattern in STEPS.items():
        deck_text, count = pattern.subn(rf"\g<1>{overdrive_mv:g}m", deck_text)
        if count != 1:
            raise ValueError(f"the deck has no single 'let x = trip {sign} 5m' line")
    return deck_text


def run_one(source, folder, overdrive_mv):
    deck = with_overdrive((source / "run.sp").read_text(), overdrive_mv)
    result = run_deck(folder, deck, source / ".spiceinit")
    return one_figure(result.stdout, "tcv_ns")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a signoff run folder with spec/model/CORNER/delay/run.sp")
    parser.add_argument("out", type=Path)
    parser.add_argument("--overdrives", required=True, help="in mV, comma-separated")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args(argv)
    jobs = []
    for corner in args.corners.split(","):
        source = args.run / "spec" / "model" / corner / "delay"
        if not (source / "run.sp").exists():
            raise ValueError(f"{source / 'run.sp'} is missing")
        for overdrive in (float(value) for value in args.overdrives.split(",")):
            jobs.append((corner, overdrive, source, args.out / f"{corner}_{overdrive:g}mV"))
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        delays = list(pool.map(lambda job: run_one(job[2], job[3], job[1]), jobs))
    print("corner,overdrive_mv,delay_ns,view")
    for (corner, overdrive, _, _), delay in zip(jobs, delays):
        print(f"{corner},{overdrive:g},{delay:.4f},extracted")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
