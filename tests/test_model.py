"""The behavioural model's equations and the extraction of its parameters from block runs."""
import math
import random
import re
from pathlib import Path

import pytest

from sorrel_trip import extract, model
from test_benches import run_bench, run_cmloop, simulate

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def parameters():
    return {"corner": "tt",
            "clock": {"eq_ns": 0.5, "lat_ns": 1.0},
            "preamp": {"gain_decision": 1000.0, "gain_reset": 10.0, "pole_hz": 1 / (2 * math.pi * 1e-6)},
            "latch": {"tau_ns": 0.1, "fixed_ns": 0.2, "sr_ns": 0.5, "swing_v": 1.65, "dv_max_v": 0.32}}


# delay

def test_delay_by_hand():
    p = parameters()
    settled = math.exp(-0.5e-9 / 1e-6)
    dv = 2e-3 * (10 * settled + 1000 * (1 - settled))
    assert dv == pytest.approx(2e-3 * 10.5, rel=1e-3)
    expected = 1.0 + 0.2 + 0.1 * math.log(1.65 / dv) + 0.5
    assert model.delay_ns(2e-3, p) == pytest.approx(expected, rel=1e-9)


def test_delay_falls_with_overdrive_and_stops_at_the_largest_latch_point():
    p = parameters()
    delays = [model.delay_ns(v * 1e-3, p) for v in model.OVERDRIVES_MV]
    assert all(b < a for a, b in zip(delays, delays[1:6]))
    assert model.delay_ns(0.1, p) == model.delay_ns(1.0, p)


def test_a_longer_gap_or_time_constant_moves_the_delay_the_right_way():
    p = parameters()
    base = model.delay_ns(1e-3, p)
    p["clock"]["eq_ns"] = 0.3
    assert model.delay_ns(1e-3, p) < base + 0.2
    p = parameters()
    p["latch"]["tau_ns"] = 0.2
    assert model.delay_ns(1e-3, p) > base


def test_no_delay_for_a_negative_overdrive():
    with pytest.raises(model.ModelError):
        model.delay_ns(-5e-3, parameters())


def test_delay_error_is_relative_to_the_transistors():
    assert model.delay_error_pct(2.2, 2.0) == pytest.approx(10)
    assert model.delay_error_pct(1.8, 2.0) == pytest.approx(10)
    assert model.delay_error_pct(2.0, 1.8) == pytest.approx(11.111, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.delay_error_pct(2.0, 0)


# offset

def test_offset_groups_add_in_quadrature():
    assert model.offset_sigma_v({"pair": 3e-3, "loads": 4e-3}) == pytest.approx(5e-3)
    with pytest.raises(model.ModelError):
        model.offset_sigma_v({})


def test_offset_draws_have_the_quadrature_sigma():
    result = model.offset_distribution({"pair": 3e-3, "loads": 4e-3}, 4000, 1)
    assert result["sigma_mv"] == pytest.approx(5.0, rel=0.05)
    assert abs(result["mean_mv"]) < 0.3
    assert result["low_0_135_pct_mv"] < -12 and result["high_99_865_pct_mv"] > 12
    assert model.offset_distribution({"pair": 3e-3, "loads": 4e-3}, 1000, 7) == \
        model.offset_distribution({"pair": 3e-3, "loads": 4e-3}, 1000, 7)


def test_attribution_table_is_read():
    groups = model.read_attribution(ROOT / "doc" / "runs" / "offset_attribution.md")
    assert set(groups) == {"pair", "loads", "npn", "latch", "rest"}
    assert groups["pair"] == pytest.approx(1.179e-3)


def test_garbled_or_missing_attribution_fails():
    with pytest.raises(model.ModelError):
        model.read_attribution(CASES / "attribution_garbled.md")
    with pytest.raises(model.ModelError):
        model.read_attribution(CASES / "no_such_table.md")


# noise

def white(p, density, freq):
    """Output noise of a white input density through the dominant pole."""
    a0 = p["preamp"]["gain_decision"]
    fp = p["preamp"]["pole_hz"]
    return [density * a0 / math.sqrt(1 + (f / fp) ** 2) for f in freq]


def test_white_noise_through_the_window_alone_is_density_over_root_2t():
    p = parameters()
    p["preamp"]["gain_reset"] = 0.0
    freq = [10 ** (3 + k / 200) for k in range(9 * 200 + 1)]
    sigma = model.noise_window_v(freq, white(p, 10e-9, freq), p)
    t = model.window_s(p)
    assert t == pytest.approx(0.7e-9)
    assert sigma == pytest.approx(10e-9 / math.sqrt(2 * t), rel=0.05)


def test_the_point_sample_passes_more_noise_than_the_window():
    p = parameters()
    freq = [10 ** (3 + k / 200) for k in range(9 * 200 + 1)]
    windowed = model.noise_window_v(freq, white(p, 10e-9, freq), dict(p, preamp=dict(p["preamp"], gain_reset=0.0)))
    assert model.noise_window_v(freq, white(p, 10e-9, freq), p) > windowed
    assert model.window_response(0.0, p) == pytest.approx(1.0)


def test_noise_estimate_of_white_output_noise():
    freq = [10 ** (4 + k / 20) for k in range(5 * 20 + 1)]
    estimate = model.noise_estimate_v(freq, [1e-6] * len(freq), 100.0)
    assert estimate == pytest.approx(1e-6 * math.sqrt(1e9 - 1e4) / 100, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.noise_estimate_v(freq[:60], [1e-6] * 60, 100.0)


# supply coupling

def test_trip_shift_opposes_the_coupled_output():
    p = parameters()
    gain = model.latch_input_v(1.0, p)
    assert model.trip_shift_v(0.03, 0.1, p) == pytest.approx(-0.003 / gain)
    assert model.trip_shift_v(-0.03, 0.1, p) == pytest.approx(0.003 / gain)


def test_worst_shift_in_either_order():
    p = parameters()
    coupling = [(-3.08, 0.03), (-2.08, -0.04)]
    for order in (coupling, coupling[::-1]):
        t, shift = model.worst_trip_shift(order, 0.1, p)
        assert t == -2.08
        assert shift == pytest.approx(0.004 / model.latch_input_v(1.0, p))
    with pytest.raises(model.ModelError):
        model.worst_trip_shift([], 0.1, p)


# decision records

def records(offset, sigma, seed, swapped=False):
    generator = random.Random(seed)
    out = []
    for step in range(-12, 13):
        v = step * 0.25e-3
        for _ in range(400):
            decision = int(v + generator.gauss(0, sigma) > offset)
            out.append((v, 1 - decision if swapped else decision))
    return out


def test_known_offset_and_noise_are_recovered():
    offset, sigma = model.offset_and_noise(records(0.8e-3, 0.4e-3, 3))
    assert offset == pytest.approx(0.8e-3, abs=0.08e-3)
    assert sigma == pytest.approx(0.4e-3, rel=0.15)
    offset, sigma = model.offset_and_noise(records(-1.2e-3, 0.8e-3, 4))
    assert offset == pytest.approx(-1.2e-3, abs=0.1e-3)
    assert sigma == pytest.approx(0.8e-3, rel=0.15)


def test_swapped_polarity_is_reported():
    with pytest.raises(model.ModelError, match="swapped"):
        model.offset_and_noise(records(0.8e-3, 0.4e-3, 3, swapped=True))


def test_records_without_mixed_levels_fail():
    with pytest.raises(model.ModelError):
        model.offset_and_noise([(-1e-3, 0), (1e-3, 1), (2e-3, 1)])
    with pytest.raises(model.ModelError):
        model.offset_and_noise([(-1e-3, 0), (1e-3, 2)])


def test_garbled_or_missing_records_fail():
    for name in ("decisions_garbled.csv", "decisions_empty.csv", "no_such_records.csv"):
        with pytest.raises(model.ModelError):
            model.read_records(CASES / name)


def test_parameters_must_be_whole():
    for name in ("model_parameters_no_pole.json", "model_parameters_garbled.json", "no_such_parameters.json"):
        with pytest.raises(model.ModelError):
            model.read_parameters(CASES / name)


# extraction from block runs

def test_dominant_pole_of_a_single_pole():
    freq = [10 ** (3 + k / 20) for k in range(7 * 20 + 1)]
    gain = [1000 / math.sqrt(1 + (f / 1e6) ** 2) for f in freq]
    gain_low, pole = extract.dominant_pole(freq, gain)
    assert gain_low == pytest.approx(1000, rel=1e-3)
    assert pole == pytest.approx(1e6, rel=0.01)
    with pytest.raises(extract.ExtractionError):
        extract.dominant_pole(freq, [1000.0] * len(freq))


def test_regeneration_fit_recovers_its_law_and_cancels_the_latch_offset():
    points = []
    for size in (20, 40, 80, 160, 320):
        for sign in (1, -1):
            dv = sign * size * 1e-3
            seen = abs(dv + 3e-3)
            points.append({"dv_mv": sign * size, "regeneration_ns": 0.12 + 0.06 * math.log(1.65 / seen), "sr_ns": 0.5})
    tau, fixed = extract.regeneration(points, 1.65)
    assert tau == pytest.approx(0.06, rel=0.02)
    assert fixed == pytest.approx(0.12, abs=0.005)


def test_regeneration_needs_both_signs_two_sizes_and_a_falling_time():
    one_sign = [{"dv_mv": 20, "regeneration_ns": 0.3, "sr_ns": 0.5}, {"dv_mv": 40, "regeneration_ns": 0.25, "sr_ns": 0.5}]
    with pytest.raises(extract.ExtractionError):
        extract.regeneration(one_sign, 1.65)
    one_size = [{"dv_mv": 20, "regeneration_ns": 0.3, "sr_ns": 0.5}, {"dv_mv": -20, "regeneration_ns": 0.3, "sr_ns": 0.5}]
    with pytest.raises(extract.ExtractionError):
        extract.regeneration(one_size, 1.65)
    rising = [{"dv_mv": s * d, "regeneration_ns": 0.1 * d, "sr_ns": 0.5} for d in (20, 40) for s in (1, -1)]
    with pytest.raises(extract.ExtractionError):
        extract.regeneration(rising, 1.65)


def test_latch_points_are_read():
    points = extract.latch_points((CASES / "model_latch_log.txt").read_text())
    assert len(points) == 4
    tau, fixed = extract.regeneration(points, 1.65)
    assert tau == pytest.approx((0.374541 - 0.253156) / math.log(8))
    with pytest.raises(extract.ExtractionError):
        extract.latch_points("latch point: dv_mv 20 regeneration_ns 0.3x sr_ns 0.5\n")
    with pytest.raises(extract.ExtractionError):
        extract.latch_points("latch point: dv_mv 20 sr_ns 0.5\n")


def test_supply_coupling_against_the_quiet_cycle_before():
    quiet, steps = extract.clock_cycles((CASES / "model_clock_log.txt").read_text())
    assert [cycle for cycle, _ in quiet] == [12, 13, 15, 17]
    coupling = extract.supply_coupling(quiet, steps, 0.1)
    assert coupling == [(pytest.approx(-3.08), pytest.approx(0.03)), (pytest.approx(-2.08), pytest.approx(-0.04))]


def test_garbled_or_incomplete_clock_runs_fail():
    with pytest.raises(extract.ExtractionError):
        extract.clock_cycles((CASES / "model_clock_log_garbled.txt").read_text())
    with pytest.raises(extract.ExtractionError):
        extract.clock_cycles("clock cycle 12: quiet eq_ns 0.6 lat_ns 1.1 lat_rise_ns 0.11 pre_at_lat_mv -21\n")
    quiet, steps = extract.clock_cycles((CASES / "model_clock_log.txt").read_text())
    with pytest.raises(extract.ExtractionError):
        extract.supply_coupling([entry for entry in quiet if entry[0] != 13], steps, 0.1)


def test_tables_fail_when_garbled_or_missing(tmp_path):
    with pytest.raises(extract.ExtractionError):
        extract.table(CASES / "model_gain_garbled.txt")
    with pytest.raises(extract.ExtractionError):
        extract.table(tmp_path / "missing.txt")
    (tmp_path / "nan.txt").write_text(" 1e4 nan\n 2e4 1\n")
    with pytest.raises(extract.ExtractionError):
        extract.table(tmp_path / "nan.txt")
    (tmp_path / "falling.txt").write_text(" 2e4 1\n 1e4 1\n")
    with pytest.raises(extract.ExtractionError):
        extract.table(tmp_path / "falling.txt")
    (tmp_path / "good.txt").write_text(" 1e4 3\n 2e4 2\n")
    assert extract.table(tmp_path / "good.txt") == ([1e4, 2e4], [3.0, 2.0])


def test_one_figure_means_exactly_one():
    assert extract.one_figure("x\ntcv_ns = 1.9033000000e+00\n", "tcv_ns") == pytest.approx(1.9033)
    with pytest.raises(extract.ExtractionError):
        extract.one_figure("tcv_ns = 1\ntcv_ns = 2\n", "tcv_ns")
    with pytest.raises(extract.ExtractionError):
        extract.one_figure("tcv_ns = nan\n", "tcv_ns")


# records outside CI

def test_delay_deck_takes_another_overdrive():
    from sorrel_trip import delay_points
    deck = (ROOT / "benches" / "delay.sp").read_text()
    moved = delay_points.with_overdrive(deck, 20)
    assert "let x = trip + 20m\n" in moved and "let x = trip - 20m\n" in moved
    assert "trip + 5m" not in moved and "trip - 5m" not in moved
    with pytest.raises(ValueError):
        delay_points.with_overdrive(moved, 1)


def test_delay_curve_rows(tmp_path):
    import json
    p = parameters()
    p["transistor_delay_ns"] = 2.0
    (tmp_path / "tt.json").write_text(json.dumps(p))
    rows = model.delay_curve([tmp_path / "tt.json"])
    assert [row[1] for row in rows if row[3] == "model"] == model.OVERDRIVES_MV
    assert ("tt", 5.0, 2.0, "extracted") in rows


# the model bench's decks on behavioural stand-ins

def latch_deck(tmp_path, settings):
    """The latch deck on the strongarm and SR latch stand-ins, through test_benches' simulate."""
    title, rest = (ROOT / "benches" / "model_latch.sp").read_text().split("\n", 1)
    text, count = re.subn(r"^(xlatch .*)$", rf"\1 {settings}", rest, flags=re.M)
    assert count == 1
    deck = tmp_path / "model_latch.sp"
    deck.write_text(f"{title}\n.include {CASES / 'latch_standin.spice'}\n{text}")
    return simulate(deck)[1]


@pytest.mark.parametrize("t0, tau", [(0.1, 0.05), (0.2, 0.02)])
def test_latch_deck_measures_a_known_regeneration(tmp_path, t0, tau):
    log = latch_deck(tmp_path, f"t0={t0} tau={tau}")
    assert "latch runs complete" in log
    points = extract.latch_points(log)
    assert len(points) == 10
    fitted_tau, fixed = extract.regeneration(points, 1.65)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert fixed == pytest.approx(t0 + 2e3 * 10e-15 * math.log(2) * 1e9, abs=0.01)
    for point in points:
        assert point["sr_ns"] == pytest.approx(0.2 * math.log(2), abs=0.01)


def test_latch_deck_reports_a_decision_of_the_wrong_sign(tmp_path):
    log = latch_deck(tmp_path, "swap=1")
    assert "latch runs complete" not in log
    assert "no decision of the right sign" in log


@pytest.mark.parametrize("gap, coupling", [(0.5, 0.2), (0.3, -0.1)])
def test_clock_deck_measures_known_delays_and_coupling(tmp_path, gap, coupling):
    _, log = run_bench(tmp_path, "model_clock", lat_gap=f"{gap}n", pre_coupling=coupling)
    assert "clock runs complete" in log
    quiet, steps = extract.clock_cycles(log)
    assert len(quiet) == 8 and len(steps) == 7
    for _, values in quiet:
        assert values["lat_ns"] == pytest.approx(0.925, abs=0.01)
        assert values["eq_ns"] == pytest.approx(0.925 - gap, abs=0.01)
        assert values["lat_rise_ns"] == pytest.approx(0.04, abs=0.005)
        assert values["pre_at_lat_mv"] == pytest.approx(100, abs=0.5)
    found = extract.supply_coupling(quiet, steps, 0.1)
    assert [t for t, _ in found] == pytest.approx([-8.925, -4.925, -2.925, -1.925, -1.425, -0.925, -0.425], abs=0.01)
    for t, value in found:
        # the last step's 1 ns edge, centred 0.425 ns before lat, has not finished at lat
        risen = min(1.0, 0.5 - t)
        assert value == pytest.approx(coupling * risen, abs=0.01)


def test_clock_deck_fails_when_lat_never_rises(tmp_path):
    _, log = run_bench(tmp_path, "model_clock", lat_stuck=1)
    assert "clock runs complete" not in log
    with pytest.raises(extract.ExtractionError):
        extract.clock_cycles(log)


@pytest.mark.parametrize("gain", [10, 20])
def test_preamp_deck_measures_a_known_gain_pole_and_noise(tmp_path, gain):
    _, log = run_cmloop(tmp_path, bench="model_preamp", a_diff=gain, noise_r="1meg", noise_c="15.915f")
    assert "preamp runs complete" in log
    freq, measured = extract.table(tmp_path / "gain_decision.txt")
    gain_low, pole = extract.dominant_pole(freq, measured)
    assert gain_low == pytest.approx(gain, rel=0.01)
    assert pole == pytest.approx(10e6, rel=0.03)
    _, reset = extract.table(tmp_path / "gain_reset.txt")
    assert reset[0] == pytest.approx(gain, rel=0.01)

    # as the noise bench's own test: a noisy 1 Mohm across 15.9 fF on the outputs and the two 1 kohm inputs
    kt = 1.380649e-23 * 300.15
    f = [10 ** (4 + k / 2000) for k in range(5 * 2000 + 1)]
    density = [4 * 4 * kt * 1e6 / (1 + (2 * math.pi * x * 1e6 * 15.915e-15) ** 2)
               + gain ** 2 * 2 * 4 * kt * 1e3 / (1 + (x / 10e6) ** 2) for x in f]
    expected = math.sqrt(model.integrate(f, density)) / gain
    noise_freq, onoise = extract.table(tmp_path / "onoise_decision.txt")
    assert model.noise_estimate_v(noise_freq, onoise, gain_low) == pytest.approx(expected, rel=0.05)


def test_preamp_deck_fails_off_vset(tmp_path):
    # 20 mV of input through a gain of 10 puts each output 100 mV from the common mode
    _, log = run_cmloop(tmp_path, bench="model_preamp", input_offset="20m", a_diff=10)
    assert "preamp runs complete" not in log
    assert "from vset" in log
