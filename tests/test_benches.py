"""The bench decks measure a behavioural stand-in whose answers are known."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"
INCLUDE = ".include ../spice/sorrel_trip.spice"


def run_bench(tmp_path, bench, standin=STANDIN, source=None, **params):
    text = (source or ROOT / "benches" / f"{bench}.sp").read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, f".include {standin}")
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    text, count = re.subn(r"^(xdut .* sorrel_trip)$", rf"\1 {settings}", text, flags=re.M)
    assert count == 1
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text)
    return simulate(deck)


def simulate(deck):
    """Run a deck in its own folder and return the figures that it printed, and all of its output."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", output, flags=re.M)}
    return figures, output


def errors(output):
    return [line for line in output.splitlines() if line.startswith("Error")]


def test_trip_finds_a_known_offset_and_shift(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="3.21m", coupling_up=0.02, coupling_down=0.02)
    assert not errors(output)
    assert figures["offset_mv"] == pytest.approx(3.21, abs=0.011)
    # 50 mV of ripple at the sampling instant times 0.02
    assert figures["shift_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("up, down", [(0.02, 0.01), (0.01, 0.02)])
def test_trip_reports_the_larger_shift_in_either_order(tmp_path, up, down):
    figures, output = run_bench(tmp_path, "trip", offset="-1.5m", coupling_up=up, coupling_down=down)
    assert not errors(output)
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=0.011)
    # the other polarity gives 0.5 mV
    assert figures["shift_mv"] == pytest.approx(1.0, abs=0.02)


def test_trip_voids_a_swapped_output(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="1m", swap=1)
    assert "offset_mv" not in figures and "shift_mv" not in figures
    assert errors(output)


def test_trip_voids_an_offset_beyond_its_range(tmp_path):
    figures, output = run_bench(tmp_path, "trip", offset="30m")
    assert "offset_mv" not in figures
    assert errors(output)


def test_trip_fails_without_a_comparator(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, "trip", standin=empty)
    assert "offset_mv" not in figures and "shift_mv" not in figures


# The stand-in's adc bridge sees the clock edge at the next time point, which adds up to 0.05 ns.
@pytest.mark.parametrize("rise_p, rise_n", [("0.2n", "1n"), ("1n", "0.2n")])
def test_delay_takes_the_slower_output(tmp_path, rise_p, rise_n):
    # 2.5 ns to the flop's output, then half of the slower 1 ns edge
    figures, output = run_bench(tmp_path, "delay", offset="0.7m", rise_time=rise_p, rise_time_n=rise_n)
    assert not errors(output)
    assert figures["tcv_ns"] == pytest.approx(3.025, abs=0.03)


def test_delay_of_equal_edges(tmp_path):
    figures, output = run_bench(tmp_path, "delay", clk_to_out="1.2n")
    assert not errors(output)
    assert figures["tcv_ns"] == pytest.approx(1.325, abs=0.03)


def test_delay_voids_clkgen_edges_out_of_order(tmp_path):
    figures, output = run_bench(tmp_path, "delay", eq_lead=1)
    assert "tcv_ns" not in figures
    assert any("out of order" in line for line in errors(output))


def test_power_of_a_known_current(tmp_path):
    # 1 mA of load and the 10 uA bias, both from the 3.3 V supply
    figures, output = run_bench(tmp_path, "power", supply_current="1m")
    assert not errors(output)
    assert figures["supply_mw"] == pytest.approx(3.3 * 1.01, rel=2e-3)


@pytest.mark.parametrize("cm_error, spike, spike_at, expected", [
    ("20m", "60m", "0.95n", 80),     # inside the strongArm's integration, from lat rising to dp + dn at 1.5 vdd
    ("20m", "60m", "0.82n", 80),     # over the sample 0.05 ns before lat rises, gone when it has risen
    ("20m", "60m", "38.96n", 80),    # over the sample 1 ns before the next rising edge
    ("20m", "60m", "5n", 20),        # in the decision phase, where no sample falls
    ("-30m", "0", "5n", 30),
])
def test_powerup_samples_the_common_mode(tmp_path, cm_error, spike, spike_at, expected):
    figures, output = run_bench(tmp_path, "powerup", cm_error=cm_error, spike=spike, spike_at=spike_at)
    assert not errors(output)
    assert figures["cm_error_mv"] == pytest.approx(expected, abs=1)


def loop_phase_margin(gm, ro=10e6, co=150e-15, r2=10e3, c2=159.15e-15, c1=100e-15, cg=600e-15, cw=2e-15):
    """Phase margin of the stand-in's loop, worked out directly."""
    f = np.logspace(3, 10, 200001)
    s = 2j * np.pi * f
    loop = gm * ro / (1 + s * ro * co) / (1 + s * r2 * c2) * 2 * c1 / (2 * c1 + cg + cw)
    unity = np.nonzero(np.abs(loop) >= 1)[0][-1]
    return 180 + np.degrees(np.angle(loop[unity]))


def run_cmloop(tmp_path, bench="cmloop", **params):
    for name in (f"{bench}.sp", "preamp_bias.inc", "preamp_bias_search.inc"):
        shutil.copy(ROOT / "benches" / name, tmp_path / name)
    deck = tmp_path / f"{bench}.sp"
    text = deck.read_text()
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    text = text.replace(".include preamp_bias.inc", f".include {ROOT / 'tests' / 'cases' / 'cm_loop_standin.spice'}\n"
                        ".include preamp_bias.inc")
    deck.write_text(text)
    bias = tmp_path / "preamp_bias.inc"
    bias_text, count = re.subn(r"^(xpre .* preamp)$", rf"\1 {settings}", bias.read_text(), flags=re.M)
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


def ramp_inputs():
    """Input of decisions 11 to 110, in mV: -20 to +20 mV in 99 steps."""
    return [-20 + 40 * (k - 11) / 99 for k in range(11, 111)]


def kit_models(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    return f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt\n"


def replica_vdsat(tmp_path):
    """The tail replica's drain voltage at 95 % of its current at 1 V, from a DC sweep of its own."""
    deck = tmp_path / "vdsat.sp"
    deck.write_text("tail replica\n" + kit_models(tmp_path) +
                    "vg g 0 0.75\nvd d 0 1\n"
                    "xt d g 0 0 sg13_hv_nmos w=400u l=4u ng=20 m=1 as=82p ad=76p ps=448u pd=408u\n"
                    ".control\ndc vd 0 1 1m\nlet id = -i(vd)\nlet i95 = 0.95 * id[length(id) - 1]\n"
                    "meas dc vdsat when id=i95\n.endc\n.end\n")
    _, output = simulate(deck)
    return float(re.search(r"^vdsat\s+=\s+([-+0-9.eE]+)", output, flags=re.M).group(1))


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


def test_ramp_vce_and_tail_margin(tmp_path):
    vdsat = replica_vdsat(tmp_path)
    figures, output = run_ramp(tmp_path, tail_vds=0.3)
    assert not errors(output)
    assert figures["vce_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["tail_margin_mv"] == pytest.approx((0.3 - vdsat) * 1e3, abs=3)
