"""The stress measurement finds known excursions beyond the rails and known gate voltages."""
import pytest

from sorrel_trip import stress
from test_benches import ROOT, errors, simulate

CASES = ROOT / "tests" / "cases"
TOP = (CASES / "stress_top.spice").read_text()
CORE = (CASES / "stress_core.spice").read_text()

DECK = """stress stand-in
.include {standin}
vdd vdd 0 pwl(0 0 100n 3.3)
vinp inp 0 1
vinn inn 0 1.2
vclk clk 0 0
vib ibias 0 2
xdut vdd 0 inp inn clk ibias outp outn sorrel_trip {settings}
.control
.include stress_save.inc
tran 0.2n 1u
let stress_from = 100n
.include stress_measure.inc
let rail_excursion_v = $stress_beyond_v
let gate_over_supply = $stress_gate_v / $stress_vdd_peak
echo worst node $stress_beyond_node, worst gate $stress_gate_device
print rail_excursion_v gate_over_supply
.endc
.end
"""


def run(tmp_path, core=CORE, **settings):
    nodes, pairs = stress.measurement(TOP, {"core": stress.cell_netlist(core)})
    save, measure = stress.includes(nodes, pairs)
    (tmp_path / "stress_save.inc").write_text(save)
    (tmp_path / "stress_measure.inc").write_text(measure)
    deck = tmp_path / "stress.sp"
    text = " ".join(f"{key}={value}" for key, value in settings.items())
    deck.write_text(DECK.format(standin=CASES / "stress_standin.spice", settings=text))
    return simulate(deck)


def test_nodes_and_gate_pairs_map_ports_to_the_top_cell():
    nodes, pairs = stress.measurement(TOP, {"core": stress.cell_netlist(CORE)})
    assert set(nodes) == {"v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.mid)",
                          "v(xdut.xcore.hot)", "v(xdut.xcore.cold)"}
    assert ("0", "v(xdut.xcore.hot)") in pairs
    assert ("v(inp)", "v(xdut.mid)") in pairs
    assert ("v(inn)", "v(vdd)") in pairs
    assert len(pairs) == 7


def test_a_net_between_resistors_alone_is_left_out():
    nodes, _ = stress.measurement(TOP, {"core": stress.cell_netlist(CORE)})
    assert not any("between" in expression for expression in nodes)


@pytest.mark.parametrize("hot_over, cold_under, expected, where", [
    (0.2, 0.1, 0.2, "xcore.hot above vdd"),
    (0.1, 0.25, 0.25, "xcore.cold below vss"),
])
def test_the_larger_excursion_in_either_order(tmp_path, hot_over, cold_under, expected, where):
    figures, output = run(tmp_path, hot_over=hot_over, cold_under=cold_under)
    assert not errors(output)
    assert figures["rail_excursion_v"] == pytest.approx(expected, abs=0.005)
    assert f"worst node {where}" in output
    assert figures["gate_over_supply"] == pytest.approx((3.3 + hot_over) / 3.3, abs=0.002)
    assert "worst gate xcore.xm3 gate to vss" in output or "worst gate xcore.xm1 gate to hot" in output


def test_an_excursion_during_the_supply_ramp_is_not_counted(tmp_path):
    figures, output = run(tmp_path, hot_over=0.4, hot_at="50n", cold_under=0.1)
    assert not errors(output)
    assert figures["rail_excursion_v"] == pytest.approx(0.1, abs=0.005)
    assert figures["gate_over_supply"] == pytest.approx(1.0, abs=0.002)


def test_a_node_missing_from_the_circuit_fails(tmp_path):
    core = CORE.replace("XM3 outp hot vss vss", "XM3 outp ghost vss vss")
    _, output = run(tmp_path, core=core)
    assert errors(output)


@pytest.mark.parametrize("text, message", [
    ("XM1 a b c sg13_hv_nmos w=1u l=1u\n", "four terminals"),
    ("**.subckt core a b\nXQ1 a b c d mystery w=1u\n", "unknown device"),
    ("XM1 a b c d sg13_hv_nmos w=1u l=1u\n", "no subcircuit"),
    ("**.subckt core a b\ncx a b 1f\n", "no MOS"),
])
def test_a_garbled_netlist_fails(text, message):
    if "subckt" not in text and "four" in message:
        text = "**.subckt core a b\n" + text
    with pytest.raises(stress.StressError, match=message):
        stress.cell_netlist(text)


def test_a_cell_with_the_wrong_number_of_nets_fails():
    core = CORE.replace("**.subckt core vdd vss inp inn mid outp outn", "**.subckt core vdd vss inp inn mid outp")
    with pytest.raises(stress.StressError, match="nets for the 6 ports"):
        stress.measurement(TOP, {"core": stress.cell_netlist(core)})
