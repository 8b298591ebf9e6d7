"""sorrel-trip behavioural model: delay, offset, noise and supply coupling from block-run parameters."""

import argparse
import json
import math
import random
import sys
from pathlib import Path


class ModelError(ValueError):
    pass


# delay against overdrive

def preamp_time_constant_s(p):
    return 1 / (2 * math.pi * p["preamp"]["pole_hz"])


def gap_s(p):
    """Time from eq opening to lat rising, over which the second stage integrates."""
    return (p["clock"]["lat_ns"] - p["clock"]["eq_ns"]) * 1e-9


def latch_input_v(overdrive_v, p):
    """Preamp output at lat: the equalised output A_eq v decays towards A0 v with the output pole."""
    a0 = p["preamp"]["gain_decision"]
    a_eq = p["preamp"]["gain_reset"]
    settled = math.exp(-gap_s(p) / preamp_time_constant_s(p))
    return overdrive_v * (a_eq * settled + a0 * (1 - settled))


def regeneration_ns(dv, p):
    """strongArm: t = t_fixed + tau ln(V_swing / dv), dv held at the largest latch point measured."""
    latch = p["latch"]
    dv = min(abs(dv), latch["dv_max_v"])
    return latch["fixed_ns"] + latch["tau_ns"] * math.log(latch["swing_v"] / dv)


def delay_ns(overdrive_v, p):
    """clk to valid: clock generator to lat, regeneration, SR latch and buffer."""
    if overdrive_v <= 0:
        raise ModelError("overdrive must be positive: the model has no offset")
    return p["clock"]["lat_ns"] + regeneration_ns(latch_input_v(overdrive_v, p), p) + p["latch"]["sr_ns"]


# input offset

def offset_sigma_v(group_sigmas_v):
    """Independent device groups add in quadrature."""
    if not group_sigmas_v:
        raise ModelError("no device group")
    return math.sqrt(sum(sigma ** 2 for sigma in group_sigmas_v.values()))


def offset_draws_v(group_sigmas_v, draws, seed):
    generator = random.Random(seed)
    return [sum(generator.gauss(0, sigma) for sigma in group_sigmas_v.values()) for _ in range(draws)]


# input noise

def window_s(p):
    """The preamp integrates from eq opening until the latch regenerates: the gap and the latch's fixed delay."""
    return gap_s(p) + p["latch"]["fixed_ns"] * 1e-9


def window_response(f, p):
    """|W(f)|: a point sample of the equalised output plus the integral over the window, over its DC value."""
    a_eq = p["preamp"]["gain_reset"]
    t = window_s(p)
    k = p["preamp"]["gain_decision"] * t / preamp_time_constant_s(p)
    x = math.pi * f * t
    sinc = math.sin(x) / x if x else 1.0
    real = a_eq + k * sinc * math.cos(x)
    imag = k * sinc * math.sin(x)
    return math.hypot(real, imag) / (a_eq + k)


def input_density(freq, onoise, p):
    """Output noise over the dominant-pole gain: the input noise as the integrator sees it, first stage's
    roll-off included."""
    a0 = p["preamp"]["gain_decision"]
    fp = p["preamp"]["pole_hz"]
    return [n * math.sqrt(1 + (f / fp) ** 2) / a0 for f, n in zip(freq, onoise)]


def integrate(freq, density_squared):
    return sum((f1 - f0) * (s0 + s1) / 2 for f0, f1, s0, s1 in zip(freq, freq[1:], density_squared, density_squared[1:]))


def noise_window_v(freq, onoise, p):
    """rms input noise of one decision: the input density through the window's response."""
    density = input_density(freq, onoise, p)
    return math.sqrt(integrate(freq, [(d * window_response(f, p)) ** 2 for f, d in zip(freq, density)]))


def noise_estimate_v(freq, onoise, gain_low, low_hz=10e3, high_hz=1e9):
    """The specification's .noise estimate: output noise from 10 kHz to 1 GHz over the low-frequency gain."""
    band = [(f, n) for f, n in zip(freq, onoise) if low_hz * (1 - 1e-9) <= f <= high_hz * (1 + 1e-9)]
    if len(band) < 2 or band[0][0] > low_hz * 1.01 or band[-1][0] < high_hz * 0.99:
        raise ModelError("the noise spectrum does not cover 10 kHz to 1 GHz")
    return math.sqrt(integrate([f for f, _ in band], [n ** 2 for _, n in band])) / gain_low


# supply coupling

def trip_shift_v(coupling_v_per_v, step_v, p):
    """Trip-point shift for a supply step: the preamp output it adds at lat, over the decision gain at lat."""
    return -coupling_v_per_v * step_v / latch_input_v(1.0, p)


def worst_trip_shift(coupling, step_v, p):
    """The step time (from lat, ns) whose trip shift is largest in magnitude, and that shift."""
    if not coupling:
        raise ModelError("no supply coupling point")
    shifts = [(t, trip_shift_v(c, step_v, p)) for t, c in coupling]
    return max(shifts, key=lambda item: abs(item[1]))


def delay_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise ModelError("the transistor delay is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# decision records

def offset_and_noise(records):
    """Offset and rms noise from (differential input, decision) records, decision 1 for outp high.

    The fraction of ones at each input is taken as Phi((v - offset) / sigma): a straight line of the
    probit against v, weighted by the binomial variance. Levels all ones or all zeros carry no slope."""
    levels = {}
    for v, decision in records:
        if decision not in (0, 1):
            raise ModelError(f"decision {decision!r} is neither 0 nor 1")
        levels.setdefault(v, []).append(decision)
    points = []
    for v in sorted(levels):
        n = len(levels[v])
        share = sum(levels[v]) / n
        if 0 < share < 1:
            z = probit(share)
            weight = n * math.exp(-z * z) / (share * (1 - share))
            points.append((v, z, weight))
    if len(points) < 2:
        raise ModelError("fewer than two input levels with mixed decisions: no noise can be measured")
    total = sum(w for _, _, w in points)
    v_mean = sum(v * w for v, _, w in points) / total
    z_mean = sum(z * w for _, z, w in points) / total
    slope = sum(w * (v - v_mean) * (z - z_mean) for v, z, w in points) / sum(w * (v - v_mean) ** 2 for v, _, w in points)
    if slope <= 0:
        raise ModelError("decisions fall as the input rises: inputs or outputs swapped")
    sigma = 1 / slope
    return v_mean - z_mean * sigma, sigma


def probit(share):
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_records(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split(",") != ["input_mv", "decision"]:
        raise ModelError(f"{path}: the header must be input_mv,decision")
    records = []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split(",")
        if len(parts) != 2:
            raise ModelError(f"{path}:{number}: expected two fields")
        try:
            records.append((float(parts[0]) * 1e-3, int(parts[1])))
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
    if not records:
        raise ModelError(f"{path} holds no records")
    return records


def read_attribution(path):
    """Group sigmas from the attribution table, the quadrature and whole-mismatch rows left out."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    groups = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4 or not line.startswith("|") or cells[0] in ("group", "all", "groups in quadrature"):
            continue
        if set(cells[0]) <= set("-"):
            continue
        try:
            groups[cells[0]] = float(cells[3]) * 1e-3
        except ValueError:
            raise ModelError(f"{path}: unparsed sigma in {line!r}") from None
    if not groups:
        raise ModelError(f"{path} lists no device group")
    return groups


def read_parameters(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    try:
        p = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    needed = {"clock": ["eq_ns", "lat_ns"], "preamp": ["gain_decision", "gain_reset", "pole_hz"],
              "latch": ["tau_ns", "fixed_ns", "sr_ns", "swing_v", "dv_max_v"]}
    for block, names in needed.items():
        for name in names:
            value = p.get(block, {}).get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {block}.{name} is missing or not a number")
    return p


# records too long for CI

OVERDRIVES_MV = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100]


def delay_curve(parameter_files):
    rows = []
    for path in parameter_files:
        p = read_parameters(path)
        for overdrive in OVERDRIVES_MV:
            rows.append((p["corner"], overdrive, delay_ns(overdrive * 1e-3, p), "model"))
        rows.append((p["corner"], 5.0, p["transistor_delay_ns"], "extracted"))
    return rows


def offset_distribution(groups, draws, seed, overdrive_v=5e-3):
    values = sorted(offset_draws_v(groups, draws, seed))
    mean = sum(values) / draws
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (draws - 1))
    beyond = sum(1 for v in values if abs(v) > overdrive_v)
    return {"draws": draws, "seed": seed, "mean_mv": mean * 1e3, "sigma_mv": sigma * 1e3,
            "quadrature_mv": offset_sigma_v(groups) * 1e3,
            "low_0_135_pct_mv": values[int(0.00135 * draws)] * 1e3,
            "high_99_865_pct_mv": values[int(0.99865 * draws) - 1] * 1e3,
            "beyond_overdrive": beyond}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sorrel_trip.model")
    commands = parser.add_subparsers(dest="command", required=True)
    curve = commands.add_parser("delay-curve", help="delay against overdrive from model-bench parameters")
    curve.add_argument("parameters", nargs="+", type=Path)
    draws = commands.add_parser("offset-draws", help="offset distribution from the attribution's groups")
    draws.add_argument("attribution", type=Path)
    draws.add_argument("--draws", type=int, default=1000)
    draws.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    if args.command == "delay-curve":
        print("corner,overdrive_mv,delay_ns,view")
        for corner, overdrive, delay, view in delay_curve(args.parameters):
            print(f"{corner},{overdrive:g},{delay:.4f},{view}")
    else:
        result = offset_distribution(read_attribution(args.attribution), args.draws, args.seed)
        print(f"Offset over {args.draws} draws (seed {args.seed}) of the device groups in {args.attribution}, "
              "written by python3 -m sorrel_trip.model offset-draws")
        for name, value in result.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
