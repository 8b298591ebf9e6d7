"""Model parameters from the block runs' output: wrdata tables and the lines the decks echo."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ExtractionError(ValueError):
    pass


def table(path):
    """Columns of a wrdata file: x and one vector, every row two numbers."""
    path = Path(path)
    if not path.exists():
        raise ExtractionError(f"{path} is missing")
    xs, ys = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ExtractionError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ExtractionError(f"{path}:{number}: not a finite number")
        xs.append(x)
        ys.append(y)
    if len(xs) < 2:
        raise ExtractionError(f"{path} holds fewer than two rows")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ExtractionError(f"{path}: frequencies do not rise")
    return xs, ys


def dominant_pole(freq, gain):
    """Low-frequency gain and the -3 dB frequency, interpolated on log axes."""
    gain_low = gain[0]
    if gain_low <= 0:
        raise ExtractionError("the gain at the lowest frequency is not positive")
    target = gain_low / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(zip(freq, gain), zip(freq[1:], gain[1:])):
        if g0 >= target > g1:
            share = math.log(g0 / target) / math.log(g0 / g1)
            return gain_low, math.exp(math.log(f0) + share * math.log(f1 / f0))
    raise ExtractionError("the gain never falls 3 dB below its low-frequency value")


def single_pole(freq, gain_low, pole_hz):
    return [gain_low / math.sqrt(1 + (f / pole_hz) ** 2) for f in freq]


def figures(text, name):
    """Every value printed as 'name = number'."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)]


def one_figure(text, name):
    found = figures(text, name)
    if len(found) != 1:
        raise ExtractionError(f"expected one line '{name} = number', found {len(found)}")
    return found[0]


def fields(line, prefix):
    """The name value pairs after a prefix such as 'latch point:'."""
    rest = line[len(prefix):].split()
    if len(rest) % 2:
        raise ExtractionError(f"odd number of fields in {line!r}")
    values = {}
    for name, value in zip(rest[::2], rest[1::2]):
        if not re.fullmatch(NUMBER, value):
            raise ExtractionError(f"unparsed value {value!r} in {line!r}")
        values[name] = float(value)
    return values


def latch_points(text):
    points = [fields(line, "latch point:") for line in text.splitlines() if line.startswith("latch point:")]
    for point in points:
        if not {"dv_mv", "regeneration_ns", "sr_ns"} <= point.keys():
            raise ExtractionError(f"a latch point lacks a field: {point}")
    return points


def regeneration(points, swing_v):
    """Time constant and fixed delay of t = fixed + tau ln(swing / dv), least squares over the points.

    Each size is taken as the mean time of its two signs, which cancels the latch's own offset to first
    order."""
    by_size = {}
    for point in points:
        by_size.setdefault(abs(point["dv_mv"]), []).append(point)
    sizes = sorted(by_size)
    if len(sizes) < 2:
        raise ExtractionError("regeneration needs points at two input sizes at least")
    for size in sizes:
        signs = {math.copysign(1, point["dv_mv"]) for point in by_size[size]}
        if signs != {1.0, -1.0}:
            raise ExtractionError(f"the latch point at {size} mV lacks one sign")
    xs = [math.log(swing_v / (size * 1e-3)) for size in sizes]
    ys = [sum(point["regeneration_ns"] for point in by_size[size]) / len(by_size[size]) for size in sizes]
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sum((x - x_mean) ** 2 for x in xs)
    if slope <= 0:
        raise ExtractionError("regeneration time does not fall as the input grows")
    return slope, y_mean - slope * x_mean


def clock_cycles(text):
    """Quiet and supply-step cycles of the clock run, in the order they ran."""
    quiet, steps = [], []
    for line in text.splitlines():
        match = re.match(r"clock cycle (\d+): (.*)$", line)
        if not match:
            continue
        cycle = int(match.group(1))
        rest = match.group(2)
        if rest.startswith("quiet "):
            values = fields(rest, "quiet")
            if not {"eq_ns", "lat_ns", "lat_rise_ns", "pre_at_lat_mv"} <= values.keys():
                raise ExtractionError(f"a quiet cycle lacks a field: {line!r}")
            quiet.append((cycle, values))
        else:
            values = fields(" " + rest, "")
            if not {"step_ns", "lat_ns", "pre_at_lat_mv"} <= values.keys():
                raise ExtractionError(f"a step cycle lacks a field: {line!r}")
            steps.append((cycle, values))
    if not quiet or not steps:
        raise ExtractionError("the clock run printed no quiet or no step cycles")
    return quiet, steps


def supply_coupling(quiet, steps, step_v):
    """Preamp output at lat per volt of supply step, against the step's time from lat (ns).

    Each step cycle is compared with the quiet cycle just before it."""
    before = dict(quiet)
    coupling = []
    for cycle, values in steps:
        if cycle - 1 not in before:
            raise ExtractionError(f"step cycle {cycle} has no quiet cycle before it")
        delta_mv = values["pre_at_lat_mv"] - before[cycle - 1]["pre_at_lat_mv"]
        coupling.append((values["step_ns"] - values["lat_ns"], delta_mv * 1e-3 / step_v))
    return sorted(coupling)
