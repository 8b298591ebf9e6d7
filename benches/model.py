"""Model bench: block runs at the corner, the model's delay at 5 mV, and the whole comparator's delay bench."""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sorrel_trip import extract, model  # noqa: E402
from sorrel_trip.rerun import run_deck  # noqa: E402

BENCHES = ROOT / "benches"
OVERDRIVE_V = 5e-3
STEP_V = 0.1


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist, params=None):
    """The deck as signoff runs one: models and cells first, its includes made absolute, the corner's
    parameters after its own."""
    lines = deck.read_text().splitlines()
    header_text = header.read_text()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.I)
        if match and not match.group(2).startswith("/"):
            line = match.group(1) + str((deck.parent / match.group(2)).resolve())
        if line.strip().lower() == ".end":
            out += [f".param {name}={value}" for name, value in (params or {}).items()]
            out += [entry for entry in header_text.splitlines() if entry.lower().startswith(".param")]
        out.append(line)
    return "\n".join(out) + "\n"


def run(name, deck, env, params=None, done=None):
    folder = Path(env["SIGNOFF_DIR"]) / name
    spiceinit = Path(env["SIGNOFF_DIR"]).parents[2] / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise BenchError(f"{spiceinit} is missing: signoff's ngspice setup is needed")
    text = compose(deck, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), params)
    result = run_deck(folder, text, spiceinit)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors or (done and done not in log):
        shown = "\n".join(errors[:5]) or f"exit {result.returncode}, no line '{done}'"
        raise BenchError(f"{name} run failed ({folder / 'run.log'}):\n{shown}")
    return folder, log


def main():
    env = dict(os.environ)
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]

    # preamp: gain, pole, output impedance and noise in the decision phase, gain in reset
    folder, log = run("preamp", BENCHES / "model_preamp.sp", env, done="preamp runs complete")
    freq, gain = extract.table(folder / "gain_decision.txt")
    gain_low, pole_hz = extract.dominant_pole(freq, gain)
    _, zout = extract.table(folder / "zout_decision.txt")
    _, gain_reset = extract.table(folder / "gain_reset.txt")
    noise_freq, onoise = extract.table(folder / "onoise_decision.txt")
    preamp = {"gain_decision": gain_low, "pole_hz": pole_hz, "gain_reset": gain_reset[0],
              "zout_ohm": zout[0], "pre_cm_v": extract.one_figure(log, "pre_cm")}

    # clock generator delays and supply coupling, whole comparator with equal inputs
    folder, log = run("clock", BENCHES / "model_clock.sp", env, done="clock runs complete")
    quiet, steps = extract.clock_cycles(log)
    clock = {name: sum(values[name] for _, values in quiet) / len(quiet) for name in ("eq_ns", "lat_ns", "lat_rise_ns")}
    coupling = extract.supply_coupling(quiet, steps, STEP_V)

    # strongarm and SR latch from the preamp's output level and impedance, lat as the clock run has it
    cout = 1 / (2 * math.pi * pole_hz * preamp["zout_ohm"])
    params = {"pre_cm": f"{preamp['pre_cm_v']:.6g}", "rout": f"{preamp['zout_ohm'] / 2:.6g}",
              "cout": f"{2 * cout:.6g}", "lat_rise": f"{clock['lat_rise_ns'] * 1e-9:.6g}"}
    folder, log = run("latch", BENCHES / "model_latch.sp", env, params, done="latch runs complete")
    points = extract.latch_points(log)
    tau_ns, fixed_ns = extract.regeneration(points, vdd / 2)
    latch = {"tau_ns": tau_ns, "fixed_ns": fixed_ns, "swing_v": vdd / 2,
             "sr_ns": sum(point["sr_ns"] for point in points) / len(points),
             "dv_max_v": max(abs(point["dv_mv"]) for point in points) * 1e-3}

    p = {"corner": corner, "clock": clock, "preamp": preamp, "latch": latch,
         "coupling": [{"from_lat_ns": t, "volt_per_volt": c} for t, c in coupling]}
    predicted = model.delay_ns(OVERDRIVE_V, p)

    # the whole comparator's delay bench at this corner
    folder, log = run("delay", BENCHES / "delay.sp", env)
    transistor = extract.one_figure(log, "tcv_ns")
    p["transistor_delay_ns"] = transistor
    p["model_delay_ns"] = predicted
    (Path(env["SIGNOFF_DIR"]) / "parameters.json").write_text(json.dumps(p, indent=1) + "\n")

    # figures
    worst_t, worst_shift = model.worst_trip_shift(coupling, STEP_V, p)
    print(f"clock: lat {clock['lat_ns']:.3f} ns, eq {clock['eq_ns']:.3f} ns after clk, lat rise {clock['lat_rise_ns']:.3f} ns")
    print(f"preamp: gain {gain_low:.4g}, pole {pole_hz:.4g} Hz, reset gain {preamp['gain_reset']:.4g}, "
          f"output {preamp['zout_ohm']:.4g} ohm differential")
    print(f"latch: tau {tau_ns:.4f} ns, fixed {fixed_ns:.4f} ns, SR latch {latch['sr_ns']:.4f} ns")
    print(f"latch input at 5 mV: {model.latch_input_v(OVERDRIVE_V, p) * 1e3:.1f} mV")
    for t, c in coupling:
        shift = model.trip_shift_v(c, STEP_V, p)
        print(f"supply step {STEP_V * 1e3:g} mV at {t:+.2f} ns from lat: trip shift {shift * 1e3:+.4f} mV")
    print(f"delay_model_ns = {predicted:.4f}")
    print(f"delay_transistor_ns = {transistor:.4f}")
    print(f"noise_window_uv = {model.noise_window_v(noise_freq, onoise, p) * 1e6:.3f}")
    print(f"noise_estimate_uv = {model.noise_estimate_v(noise_freq, onoise, gain_low) * 1e6:.3f}")
    print(f"supply_shift_mv = {abs(worst_shift) * 1e3:.4f}")
    print(f"supply_shift_at_ns = {worst_t:.3f}")
    print(f"delay_error_pct = {model.delay_error_pct(predicted, transistor):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, extract.ExtractionError, model.ModelError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
