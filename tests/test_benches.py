"""The bench decks measure a behavioural stand-in whose answers are known."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sorrel_trip import stress

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"
INCLUDE = ".include ../spice/sorrel_trip.spice"
NUMBER = r"([-+0-9.eE]+)"


def run_bench(tmp_path, bench, standin=STANDIN, source=None, **params):
    text = (source or ROOT / "benches" / f"{bench}.sp").read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, f".include {standin}")
    for include in (ROOT / "benches").glob("*.inc"):
        text = text.replace(f".include {include.name}", f".include {include}")
    text = stress_on_outputs(tmp_path, text)
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    text, count = re.subn(r"^(xdut .* sorrel_trip)$", rf"\1 {settings}", text, flags=re.M)
    assert count == 1
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text)
    return simulate(deck)


def stress_on_outputs(tmp_path, text):
    """The stress measurement of the real cells names their inner nodes, so a stand-in run judges its two
    outputs alone (tests/test_stress.py covers the measurement)."""
    save, measure = stress.includes({"v(outp)": "outp", "v(outn)": "outn"}, {("v(outn)", "v(outp)"): "outputs"})
    for name, lines in (("stress_save.inc", save), ("stress_measure.inc", measure)):
        (tmp_path / name).write_text(lines)
        text = text.replace(f".include ../build/stress/{name}", f".include {tmp_path / name}")
    assert "build/stress" not in text
    return text


def simulate(deck):
    """Run a deck in its own folder and return the figures that it printed, and all of its output."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(rf"^([a-z_]+) = {NUMBER}\s*$", output, flags=re.M)}
    return figures, output


def errors(output):
    return [line for line in output.splitlines() if line.startswith("Error")]


def voided(figures, output, *names):
    """The run printed an Error line and none of the figures named."""
    return bool(errors(output)) and not any(name in figures for name in names)


def echoed(pattern, output):
    """The numbers of the one line that matches pattern."""
    lines = re.findall(rf"^{pattern}\s*$", output, flags=re.M)
    assert len(lines) == 1, lines
    return [float(value) for value in lines[0]]


def trip_points(output):
    return echoed(rf"trip point {NUMBER} mV before the ripple searches and {NUMBER} mV after them", output)


def test_trip_finds_a_known_offset_and_shift(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="3.21m", coupling_up=0.008, coupling_down=0.008)
    assert not errors(output)
    assert figures["offset_mv"] == pytest.approx(3.21, abs=0.011)
    # 50 mV of ripple at the sampling instant times 0.008, found within the ripple searches' last step of 40 uV
    assert figures["shift_mv"] == pytest.approx(0.4, abs=0.041)


@pytest.mark.parametrize("up, down", [(0.008, 0.004), (0.004, 0.008)])
def test_trip_reports_the_larger_shift_in_either_order(tmp_path, up, down):
    figures, output = run_bench(tmp_path, "trip", offset="-1.5m", coupling_up=up, coupling_down=down)
    assert not errors(output)
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=0.011)
    # the other polarity gives 0.2 mV
    assert figures["shift_mv"] == pytest.approx(0.4, abs=0.041)


def test_trip_voids_a_swapped_output(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="1m", swap=1)
    assert voided(figures, output, "offset_mv", "shift_mv")


def test_trip_voids_an_offset_beyond_its_range(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="12m")
    assert voided(figures, output, "offset_mv", "shift_mv")


def test_trip_voids_a_shift_beyond_the_ripple_search_range(tmp_path):
    # 1 mV of shift against the ripple searches' 0.6 mV
    figures, output = run_bench(tmp_path, "trip", offset="1m", coupling_up=0.02, coupling_down=0.02)
    assert voided(figures, output, "offset_mv", "shift_mv")
    assert any("ripple searches ended at the edge" in line for line in errors(output))


def test_trip_fails_without_a_comparator(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, "trip", standin=empty)
    assert "offset_mv" not in figures and "shift_mv" not in figures


# The trip point is searched in cycles 10 to 19 and again in cycles 68 to 71, about 2.1 us later.
@pytest.mark.parametrize("drift, moved", [("0", 0), ("-25u", -0.052), ("25u", 0.052)])
def test_trip_voids_a_trip_point_that_drifts(tmp_path, drift, moved):
    figures, output = run_bench(tmp_path, "trip", offset="1.3m", drift=drift)
    before, after = trip_points(output)
    # each search lands within its last step, 10 uV and 5 uV
    assert after - before == pytest.approx(moved, abs=0.016)
    if moved:
        assert voided(figures, output, "offset_mv", "shift_mv")
        assert any("moved by more than 20 uV" in line for line in errors(output))
    else:
        assert not errors(output)
        assert figures["offset_mv"] == pytest.approx(1.3, abs=0.011)


@pytest.mark.parametrize("bench, cycle", [("trip", 12), ("trip", 40), ("trip", 66), ("delay", 9), ("delay", 33),
                                          ("ramp", 37), ("power", 20)])
def test_a_missed_decision_voids_the_run(tmp_path, bench, cycle):
    """Neither dp nor dn falls in one cycle, and the outputs repeat the decision before."""
    names = {"trip": ["offset_mv", "shift_mv"], "delay": ["trip_mv", "tcv_ns", "hysteresis_mv", "clock_gap_ns"],
             "ramp": ["errors"], "power": ["supply_mw"]}[bench]
    run = run_ramp if bench == "ramp" else lambda path, **params: run_bench(path, bench, **params)
    figures, output = run(tmp_path, miss=cycle)
    assert voided(figures, output, *names)
    assert any(line.startswith(f"Error: cycle {cycle}: no strongArm decision") for line in errors(output))


@pytest.mark.parametrize("bench", ["trip", "delay", "power"])
def test_a_lat_that_never_rises_voids_the_run(tmp_path, bench):
    figures, output = run_bench(tmp_path, bench, lat_stuck=1)
    assert any("lat did not rise" in line for line in errors(output))


# The stand-in's adc bridge sees the clock edge at the next time point, which adds up to 0.05 ns.
@pytest.mark.parametrize("slow, rising, falling", [
    ("rise_time", 3.025, 2.625),       # outp rising at the rising step
    ("fall_time_n", 3.025, 2.625),     # outn falling at the rising step
    ("rise_time_n", 2.625, 3.025),     # outn rising at the falling step
    ("fall_time", 2.625, 3.025),       # outp falling at the falling step
])
def test_delay_takes_the_latest_output_crossing(tmp_path, slow, rising, falling):
    # 2.5 ns to the flop's output, then half of a 1 ns edge or of a 0.2 ns one
    figures, output = run_bench(tmp_path, "delay", offset="0.7m", **{slow: "1n"})
    assert not errors(output)
    valid = echoed(rf"valid {NUMBER} ns after the rising step and {NUMBER} ns after the falling step", output)
    assert valid == pytest.approx([rising, falling], abs=0.03)
    assert figures["tcv_ns"] == pytest.approx(3.025, abs=0.03)


def test_delay_of_equal_edges(tmp_path):
    figures, output = run_bench(tmp_path, "delay", clk_to_out="1.2n")
    assert not errors(output)
    assert figures["tcv_ns"] == pytest.approx(1.325, abs=0.03)


def test_delay_counts_from_the_clock_pin(tmp_path):
    # 20 pF on clk behind the 50 ohm source delays its 50 % point by about 0.75 ns, and the stand-in with it
    figures, output = run_bench(tmp_path, "delay", clk_load="20p")
    assert not errors(output)
    assert figures["tcv_ns"] == pytest.approx(2.625, abs=0.03)


@pytest.mark.parametrize("offset", ["0.7m", "-3.3m", "0.07m", "-0.13m"])
def test_delay_finds_the_trip_point(tmp_path, offset):
    figures, output = run_bench(tmp_path, "delay", offset=offset)
    assert not errors(output)
    # 8 steps from 5.12 mV end within 40 uV, and the mean of the two approaches within 10 uV
    assert figures["trip_mv"] == pytest.approx(float(offset.rstrip("m")), abs=0.041)
    assert figures["trip_abs_mv"] == pytest.approx(abs(float(offset.rstrip("m"))), abs=0.011)


@pytest.mark.parametrize("params", [dict(offset="12m"), dict(offset="0.7m", swap=1)])
def test_delay_voids_a_search_that_never_crosses(tmp_path, params):
    figures, output = run_bench(tmp_path, "delay", **params)
    assert voided(figures, output, "trip_mv", "tcv_ns", "hysteresis_mv", "clock_gap_ns", "trip_abs_mv")
    assert any("edge of its range" in line for line in errors(output))


def test_delay_fails_without_a_comparator(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, "delay", standin=empty)
    assert not {"trip_mv", "tcv_ns", "hysteresis_mv", "clock_gap_ns"} & set(figures)


@pytest.mark.parametrize("hysteresis", [0.1, -0.1, 0, 0.23])
def test_delay_measures_a_known_hysteresis(tmp_path, hysteresis):
    """The stand-in's trip point sits hysteresis / 2 above its offset after a low decision, below it after a high."""
    figures, output = run_bench(tmp_path, "delay", offset="0.7m", hysteresis=f"{hysteresis}m")
    assert not errors(output)
    _, below, above = echoed(rf"trip point {NUMBER} mV: {NUMBER} mV after decisions below it and {NUMBER} mV"
                             " after decisions above it", output)
    # each side lands within its last step of 10 uV
    assert below == pytest.approx(0.7 + hysteresis / 2, abs=0.011)
    assert above == pytest.approx(0.7 - hysteresis / 2, abs=0.011)
    assert figures["hysteresis_mv"] == pytest.approx(abs(hysteresis), abs=0.021)


def test_delay_voids_a_hysteresis_beyond_its_range(tmp_path):
    figures, output = run_bench(tmp_path, "delay", offset="0.7m", hysteresis="1m")
    assert voided(figures, output, "trip_mv", "tcv_ns", "hysteresis_mv", "clock_gap_ns")


@pytest.mark.parametrize("params, gap", [
    (dict(), 0.4),
    (dict(lat_gap="0.05n"), 0.05),     # eq opening to lat rising
    (dict(eq_gap="0.3n"), 0.3),        # lat falling to eq closing
    (dict(lat_gap="0.3n", eq_gap="0.05n"), 0.05),
])
def test_delay_reports_the_smallest_clock_gap(tmp_path, params, gap):
    figures, output = run_bench(tmp_path, "delay", **params)
    assert not errors(output)
    assert figures["clock_gap_ns"] == pytest.approx(gap, abs=0.005)


def test_delay_voids_clkgen_edges_out_of_order(tmp_path):
    figures, output = run_bench(tmp_path, "delay", eq_lead=1)
    assert voided(figures, output, "tcv_ns", "clock_gap_ns")
    assert any("out of order" in line for line in errors(output))


def test_power_of_a_known_current(tmp_path):
    # 1 mA of load and the 10 uA bias, both from the 3.3 V supply
    figures, output = run_bench(tmp_path, "power", supply_current="1m")
    assert not errors(output)
    assert figures["supply_mw"] == pytest.approx(3.3 * 1.01, rel=2e-3)


def test_power_voids_decisions_that_do_not_alternate(tmp_path):
    # 6 mV of offset against +-5 mV of input: every decision is low
    figures, output = run_bench(tmp_path, "power", supply_current="1m", offset="6m")
    assert voided(figures, output, "supply_mw")


def test_power_fails_without_a_comparator(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, "power", standin=empty)
    assert "supply_mw" not in figures


@pytest.mark.parametrize("bench", ["powerup", "pattern"])
@pytest.mark.parametrize("cm_error, spike, spike_at, expected", [
    ("20m", "60m", "0.95n", 80),     # inside the strongArm's integration, from lat rising to dp + dn at 1.5 vdd
    ("20m", "60m", "0.82n", 80),     # over the sample 0.05 ns before lat rises, gone when it has risen
    ("20m", "60m", "38.96n", 80),    # over the sample 1 ns before the next rising edge
    ("20m", "60m", "5n", 20),        # in the decision phase, where no sample falls
    ("-30m", "0", "5n", 30),
])
def test_the_common_mode_is_sampled(tmp_path, bench, cm_error, spike, spike_at, expected):
    figures, output = run_bench(tmp_path, bench, cm_error=cm_error, spike=spike, spike_at=spike_at)
    assert not errors(output)
    assert figures["cm_error_mv"] == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("cycle, spike_at, start, expected", [
    (9, "0.95n", 0, 20),       # cycle 9's integration is not sampled
    (9, "38.96n", 0, 80),      # 1 ns before cycle 10's edge is
    (10, "0.95n", 0, 80),
    (100, "0.95n", 0, 80),
    (100, "38.96n", 0, 20),    # 1 ns before cycle 101's edge is not
    (101, "0.95n", 0, 20),
    (50, "0.95n", 1, 80),      # in the first start only
    (50, "0.95n", 2, 80),      # in the second start only, cmfb held at vdd through the ramp
])
def test_powerup_samples_cycles_10_to_100_of_both_starts(tmp_path, cycle, spike_at, start, expected):
    figures, output = run_bench(tmp_path, "powerup", cm_error="20m", spike="60m", spike_at=spike_at,
                                spike_cycle=cycle, spike_start=start)
    assert not errors(output)
    assert figures["cm_error_mv"] == pytest.approx(expected, abs=1)


def test_powerup_fails_when_lat_never_rises(tmp_path):
    figures, output = run_bench(tmp_path, "powerup", cm_error="20m", lat_stuck=1)
    assert voided(figures, output, "cm_error_mv")


@pytest.mark.parametrize("nodes, figure, expected", [
    (dict(vce1=1.3), "vce_max_v", 1.3),
    (dict(vcer=1.4), "vce_max_v", 1.4),
    (dict(vceo=-1.3), "vce_max_v", 1.3),
    (dict(vcek2=1.2), "vce_max_v", 1.2),
    (dict(vcek1=-1.3), "vce_max_v", 0.9),      # the clamp's forward junction is no stress
    (dict(), "vbe_reverse_max_v", -0.7),            # e2 - b2 = 0.4 - (1.2 - 0.1)
    (dict(vceb=1.0), "vbe_reverse_max_v", 0.2),     # b2 at 0.2 V under e2 at 0.4 V
    (dict(vceb=-1.0), "vbe_reverse_max_v", -0.8),   # b2 lifted: then b1 is the nearer, 0.8 V over e2
    (dict(), "vcas_max_v", 1.6),
])
def test_powerup_reports_the_npn_voltages(tmp_path, nodes, figure, expected):
    figures, output = run_bench(tmp_path, "powerup", cm_error="20m", **nodes)
    assert not errors(output)
    assert figures[figure] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("cycle, expected", [(9, 20), (10, 80), (100, 80), (101, 20)])
def test_pattern_samples_cycles_10_to_100(tmp_path, cycle, expected):
    figures, output = run_bench(tmp_path, "pattern", cm_error="20m", spike="60m", spike_at="0.95n", spike_cycle=cycle)
    assert not errors(output)
    assert figures["cm_error_mv"] == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("settings", [
    dict(offset="6m"),               # the +-5 mV decisions go one way
    dict(swap=1),
    dict(miss=40),                   # no decision in cycle 40
    dict(lat_stuck=1),
])
def test_pattern_voids_a_wrong_or_missing_decision(tmp_path, settings):
    figures, output = run_bench(tmp_path, "pattern", cm_error="20m", **settings)
    assert voided(figures, output, "cm_error_mv")


@pytest.mark.parametrize("nodes, expected", [
    (dict(vce1=1.3), 1.3),
    (dict(vce2=1.45), 1.45),
    (dict(vcer=1.4), 1.4),
    (dict(vceo=-1.3), 1.3),
    (dict(vcek1=1.2), 1.2),
    (dict(vcek2=1.25), 1.25),
])
def test_pattern_reports_the_largest_npn_vce(tmp_path, nodes, expected):
    figures, output = run_bench(tmp_path, "pattern", cm_error="20m", **nodes)
    assert not errors(output)
    assert figures["vce_max_v"] == pytest.approx(expected, abs=2e-3)


def test_pattern_fails_without_a_comparator(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, "pattern", standin=empty)
    assert "cm_error_mv" not in figures and "vce_max_v" not in figures


def loop_phase_margin(gm, ro=10e6, co=150e-15, r2=10e3, c2=159.15e-15, c1=100e-15, cg=600e-15, cw=2e-15):
    """Phase margin of the stand-in's loop, worked out directly."""
    f = np.logspace(3, 10, 200001)
    s = 2j * np.pi * f
    loop = gm * ro / (1 + s * ro * co) / (1 + s * r2 * c2) * 2 * c1 / (2 * c1 + cg + cw)
    unity = np.nonzero(np.abs(loop) >= 1)[0][-1]
    return 180 + np.degrees(np.angle(loop[unity]))


def run_cmloop(tmp_path, bench="cmloop", input_offset=None, standin=None, models="", **params):
    shutil.copy(ROOT / "benches" / f"{bench}.sp", tmp_path / f"{bench}.sp")
    for include in (ROOT / "benches").glob("*.inc"):
        shutil.copy(include, tmp_path / include.name)
    deck = tmp_path / f"{bench}.sp"
    text = deck.read_text()
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    standin = standin or ROOT / "tests" / "cases" / "cm_loop_standin.spice"
    text = text.replace(".include preamp_bias.inc", f"{models}.include {standin}\n.include preamp_bias.inc")
    deck.write_text(text)
    bias = tmp_path / "preamp_bias.inc"
    bias_text, count = re.subn(r"^(xpre .* preamp)$", rf"\1 {settings}", bias.read_text(), flags=re.M)
    assert count == 1
    if input_offset:
        bias_text, count = re.subn(r"^(vip ip 0 dc) \{vcm\}", rf"\1 {{vcm + {input_offset}}}", bias_text, flags=re.M)
        assert count == 1
    bias.write_text(bias_text)
    return simulate(deck)


@pytest.mark.parametrize("boost_ref", [1, 0])
def test_cmloop_reports_the_worse_switch_state(tmp_path, boost_ref):
    # one switch state has 1.5 gm, in either order; the phase margin is then that state's
    expected = loop_phase_margin(1.5 * 0.5e-3)
    assert expected < loop_phase_margin(0.5e-3) - 5
    figures, output = run_cmloop(tmp_path, boost_ref=boost_ref)
    assert not errors(output)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1)


BIAS_GATE_POLE = 1 / (2 * np.pi * 50e3 * 1e-15)


def bias_loop(frequency, gain, p1, p2, f0, qz, qp):
    """A known bias loop: two poles and a biquad that lifts (qp > qz) or dips (qz > qp) the gain at f0,
    and the pole of 1 fF on bgate against 50 kohm on ibias."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return (gain / (1 + s / (2 * np.pi * p1)) / (1 + s / (2 * np.pi * p2)) / (1 + s / (2 * np.pi * BIAS_GATE_POLE))
            * (1 + s / (qz * w0) + (s / w0) ** 2) / (1 + s / (qp * w0) + (s / w0) ** 2))


def unity_margins(loop):
    frequency = np.logspace(3, 10, 400001)
    values = loop(frequency)
    gain = 20 * np.log10(np.abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    crossing = np.nonzero(gain[:-1] * gain[1:] <= 0)[0]
    return [180 + phase[j] for j in crossing]


def run_biasloop(tmp_path, sign, gain, p1, p2, f0, qz, qp, rpin=None):
    # The stand-in's empty bias loop becomes sign times the loop above, from bgate into bdrv through 50 kohm:
    # two buffered RC poles, then the biquad as 1 + (qp / qz - 1) times the voltage on R of a series RLC.
    capacitance = 1e-12
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    loop = (".subckt bias_loop bdrv bgate vss\n"
            "e1 a vss bgate vss 1\n"
            f"r1 a b {1 / (2 * np.pi * p1 * capacitance):.9e}\n"
            f"c1 b vss {capacitance}\n"
            "e2 c vss b vss 1\n"
            f"r2 c d {1 / (2 * np.pi * p2 * capacitance):.9e}\n"
            f"c2 d vss {capacitance}\n"
            "e3 e vss d vss 1\n"
            f"rq e f {2 * np.pi * f0 * inductance / qp:.9e}\n"
            f"lq f g {inductance:.9e}\n"
            f"cq g vss {capacitance}\n"
            f"eout out vss vol='v(d, vss) + {qp / qz - 1:.9e} * v(e, f)'\n"
            f"gloop bdrv vss out vss {sign * gain / 50e3:.9e}\n"
            "cgate bgate vss 1f\n"
            ".ends bias_loop\n")
    standin = (ROOT / "tests" / "cases" / "cm_loop_standin.spice").read_text()
    standin, count = re.subn(r"^\.subckt bias_loop .*?^\.ends bias_loop\n", loop, standin, flags=re.M | re.S)
    assert count == 1
    (tmp_path / "standin.spice").write_text(standin)
    shutil.copy(ROOT / "benches" / "biasloop.sp", tmp_path / "biasloop.sp")
    for include in (ROOT / "benches").glob("*.inc"):
        shutil.copy(include, tmp_path / include.name)
    deck = tmp_path / "biasloop.sp"
    deck.write_text(deck.read_text().replace(".include preamp_bias.inc",
                                             f".include {tmp_path / 'standin.spice'}\n.include preamp_bias.inc"))
    if rpin:
        bias = tmp_path / "preamp_bias.inc"
        bias.write_text(re.sub(r"^(xpre .* preamp)$", rf"\1 rpin={rpin}", bias.read_text(), flags=re.M))
    return simulate(deck)


@pytest.mark.parametrize("shape, worst", [
    (dict(gain=1e3, p1=1e5, p2=3e8, f0=1e7, qz=5, qp=0.2), 0),    # a dip after the first crossing
    (dict(gain=100, p1=1e5, p2=1e9, f0=1e8, qz=0.2, qp=2), 2),    # a lift beyond it
])
def test_biasloop_takes_the_worst_of_three_crossings(tmp_path, shape, worst):
    margins = unity_margins(lambda frequency: bias_loop(frequency, **shape))
    assert len(margins) == 3
    assert min(margins) == margins[worst] and max(margins) > min(margins) + 20
    figures, output = run_biasloop(tmp_path, 1, **shape)
    assert not errors(output)
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=1)


def pin_loop_margins(shape, rpin):
    """The margin at each pin capacitance that the bench sweeps, when the pin reaches the driver through rpin
    and carries the bias source's 20 Mohm beside its capacitance."""
    margins = []
    for capacitance in (0, 0.1e-12, 0.2e-12, 0.5e-12, 1e-12):
        def loop(frequency):
            s = 2j * np.pi * frequency
            pin = rpin + 1 / (1 / 20e6 + s * capacitance)
            driver = 1 / (1 / 50e3 + 1 / pin)
            # bias_loop() holds the 1 fF pole against 50 kohm, so the driver's impedance enters as a ratio
            return bias_loop(frequency, **shape) * driver / 50e3 * (1 + s * 1e-15 * 50e3) / (1 + s * 1e-15 * driver)
        crossings = unity_margins(loop)
        assert len(crossings) == 1
        margins.append(crossings[0])
    return margins


@pytest.mark.parametrize("gain, rpin, worst", [
    (30, 10e3, 4),     # the pin's lag grows with its capacitance: the last is the worst
    (100, 100e3, 2),   # lag, then lead as the pin's capacitance shorts rpin: 0.2 pF is the worst
])
def test_biasloop_takes_the_worst_pin_capacitance(tmp_path, gain, rpin, worst):
    shape = dict(gain=gain, p1=1e5, p2=1e9, f0=1e9, qz=1, qp=1)
    margins = pin_loop_margins(shape, rpin)
    assert min(margins) == margins[worst] and max(margins) > min(margins) + 5
    figures, output = run_biasloop(tmp_path, 1, rpin=rpin, **shape)
    assert not errors(output)
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=1)


def test_biasloop_of_a_single_pole(tmp_path):
    # 40 dB and one pole at 100 kHz: unity near 10 MHz, 180 - 89.4 deg, less 0.6 deg for the pole at 1 GHz
    # and 0.2 deg for the one at 3.2 GHz
    shape = dict(gain=100, p1=1e5, p2=1e9, f0=1e9, qz=1, qp=1)
    figures, output = run_biasloop(tmp_path, 1, **shape)
    assert not errors(output)
    assert figures["phase_margin_deg"] == pytest.approx(89.8, abs=0.2)


def test_biasloop_reads_positive_feedback_as_no_margin(tmp_path):
    figures, output = run_biasloop(tmp_path, -1, gain=100, p1=1e5, p2=1e9, f0=1e9, qz=1, qp=1)
    assert figures.get("phase_margin_deg", 0) <= 0


def test_cmloop_reads_positive_feedback_as_no_margin(tmp_path):
    figures, output = run_cmloop(tmp_path, gm="-0.5m")
    assert figures.get("phase_margin_deg", 0) <= 0


@pytest.mark.parametrize("gain, resistance, capacitance", [
    (10, 10e3, 1.5915e-12),     # the bench's 1 kohm inputs dominate
    (10, 1e6, 15.915e-15),      # the output source dominates
    (20, 1e6, 15.915e-15),      # and is referred through twice the gain
])
def test_noise_of_a_known_source(tmp_path, gain, resistance, capacitance):
    """A noisy resistor across a capacitor on the outputs, the two 1 kohm inputs, and 10 MHz poles."""
    kt = 1.380649e-23 * 300.15
    f = np.logspace(4, 9, 200001)
    source = 4 * 4 * kt * resistance / (1 + (2 * np.pi * f * resistance * capacitance) ** 2)
    inputs = gain ** 2 * 2 * 4 * kt * 1e3 / (1 + (f / 10e6) ** 2)
    density = source + inputs
    total = np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))
    expected = total / gain * 1e6
    figures, output = run_cmloop(tmp_path, bench="noise", a_diff=gain, noise_r=resistance, noise_c=capacitance)
    assert not errors(output)
    assert figures["input_uv"] == pytest.approx(expected, rel=0.02)


def test_noise_fails_at_an_operating_point_off_vset(tmp_path):
    # 20 mV of input through a gain of 10 puts each output 100 mV from the common mode
    figures, output = run_cmloop(tmp_path, bench="noise", input_offset="20m", a_diff=10)
    assert voided(figures, output, "input_uv")


def ramp_inputs():
    """Input of decisions 11 to 60, in mV: -20 to +20 mV in 49 steps."""
    return [-20 + 40 * (k - 11) / 49 for k in range(11, 61)]


def kit_models(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    return f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt\n"


def replica_vdsat(tmp_path):
    """The drain voltage above which the tail replica's output conductance stays within twice its mean from
    0.9 to 1 V, from a DC sweep of its own at the stand-in's gate voltage."""
    deck = tmp_path / "vdsat.sp"
    deck.write_text("tail replica\n" + kit_models(tmp_path) +
                    "vg g 0 0.65\nvd d 0 1\n"
                    "xt d g 0 0 sg13_hv_nmos w=400u l=1u ng=20 m=1 as=82p ad=76p ps=448u pd=408u\n"
                    ".control\ndc vd 0 1 1m\nlet id = -i(vd)\nwrdata sweep.txt id\n.endc\n.end\n")
    simulate(deck)
    drain, current = np.loadtxt(tmp_path / "sweep.txt", usecols=(0, 1), unpack=True)
    gds = np.gradient(current, drain)
    near_1v = drain >= 0.9
    limit = 2 * np.polyfit(drain[near_1v], current[near_1v], 1)[0]
    last = np.nonzero(gds > limit)[0][-1]
    return drain[last] + (gds[last] - limit) / (gds[last] - gds[last + 1]) * (drain[last + 1] - drain[last])


def run_ramp(tmp_path, **params):
    text = (ROOT / "benches" / "ramp.sp").read_text()
    text = text.replace("\n.include", "\n" + kit_models(tmp_path) + ".include", 1)
    (tmp_path / "ramp_base.sp").write_text(text)
    return run_bench(tmp_path, "ramp", source=tmp_path / "ramp_base.sp", **params)


@pytest.mark.parametrize("offset, swap", [("0", 0), ("12m", 0), ("-13.5m", 0), ("0", 1)])
def test_ramp_counts_wrong_decisions(tmp_path, offset, swap):
    shift = float(offset.rstrip("m"))
    wrong = 0
    for vd in ramp_inputs():
        decided = (vd > shift) != bool(swap)
        if abs(vd) > 10 and decided != (vd > 0):
            wrong += 1
    assert wrong > 0 or (shift == 0 and not swap)
    figures, output = run_ramp(tmp_path, offset=offset, swap=swap)
    assert not errors(output)
    assert figures["errors"] == wrong


@pytest.mark.parametrize("vce", [dict(vce1=1.3), dict(vce2=1.3), dict(vcek1=1.3), dict(vcek2=1.3), dict(vceo=1.3),
                                 dict(vceo=-1.3), dict(vcer=1.3)])
def test_ramp_reports_the_largest_vce(tmp_path, vce):
    """The others stay at 0.9 V and below."""
    figures, output = run_ramp(tmp_path, **vce)
    assert not errors(output)
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_ramp_takes_a_base_clamp_on_its_forward_junction_as_no_stress(tmp_path):
    figures, output = run_ramp(tmp_path, vcek1=-1.3)
    assert not errors(output)
    assert figures["vce_max_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("tail_vds", [0.15, 0.45])
def test_ramp_vce_and_tail_margin(tmp_path, tail_vds):
    vdsat = replica_vdsat(tmp_path)
    assert 0.15 < vdsat < 0.45
    figures, output = run_ramp(tmp_path, tail_vds=tail_vds)
    assert not errors(output)
    assert figures["vce_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["tail_vds_min_mv"] == pytest.approx(tail_vds * 1e3, abs=0.1)
    # within one 5 mV slice of the bench's sweep
    assert figures["tail_margin_mv"] == pytest.approx((tail_vds - vdsat) * 1e3, abs=5)


def replica_vdss(tmp_path, vsg):
    """PSP's saturation voltage of one input pmos at a source-gate voltage vsg, from an op of its own."""
    deck = tmp_path / "vdss.sp"
    deck.write_text("input pmos\n" + kit_models(tmp_path) +
                    f"vs s 0 {vsg}\nxm 0 0 s s sg13_hv_pmos w=40u l=1u ng=4 m=1\n"
                    ".control\nop\nlet vdss = @n.xm.nsg13_hv_pmos[vdss]\nprint vdss\n.endc\n.end\n")
    figures, _ = simulate(deck)
    return figures["vdss"]


def run_pair(tmp_path, **params):
    """The pair bench on the common-mode stand-in, with the kit's pmos as its replica."""
    return run_cmloop(tmp_path, bench="pair", models=kit_models(tmp_path), **params)


@pytest.mark.parametrize("b1, b2", [(1.2, 1.35), (1.35, 1.2)])
def test_pair_margin_of_the_worse_side(tmp_path, b1, b2):
    """The stand-in's cs1 sits 0.75 V above the inputs; the higher drain leaves the smaller Vsd."""
    expected = (1.8 - 1.35 - replica_vdss(tmp_path, 0.75)) * 1e3
    figures, output = run_pair(tmp_path, b1=b1, b2=b2)
    assert not errors(output)
    assert 100 < expected < 400
    assert figures["margin_mv"] == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("source, figure", [("vcs1 cs1 vss {cs1}\n", "margin_mv"), ("vnbias nbias vss 0.65\n", "tail_margin_mv")])
def test_pair_fails_without_its_nodes(tmp_path, source, figure):
    standin = (ROOT / "tests" / "cases" / "cm_loop_standin.spice").read_text()
    assert source in standin
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(standin.replace(source, ""))
    figures, output = run_pair(tmp_path, standin=garbled)
    assert voided(figures, output, figure)


@pytest.mark.parametrize("e2", [0.3, 0.5])
def test_pair_tail_margin(tmp_path, e2):
    """The stand-in's tail gate sits at replica_vdsat's 0.65 V; the margin follows its drain e2."""
    vdsat = replica_vdsat(tmp_path)
    figures, output = run_pair(tmp_path, e2=e2)
    assert not errors(output)
    # within one 5 mV step of the bench's sweep
    assert figures["tail_margin_mv"] == pytest.approx((e2 - vdsat) * 1e3, abs=5)


def test_pair_fails_at_an_operating_point_off_vset(tmp_path):
    figures, output = run_pair(tmp_path, input_offset="20m", a_diff=10)
    assert voided(figures, output, "margin_mv")
