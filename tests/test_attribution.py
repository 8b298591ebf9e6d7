"""The offset attribution's netlist copies and its sigma."""
import math

import pytest

from sorrel_trip import attribution

PREAMP = """* preamp
.subckt preamp vdd vss inp inn
XM1 b1 inp cs1 cs1 sg13_hv_pmos w=40u l=1u ng=4 m=1
XM2 b2 inn cs1 cs1 sg13_hv_pmos w=40u l=1u ng=4 m=1
XRL1A b1 rl1 vss rppd w=1u l=38.4u m=1 b=0
XQ1 c1 b1 e2 vss npn13G2 Nx=2
XC1A outp cmfb cap_cmim w=8.2u l=8.2u m=1
XMT e2 nbias vss vss sg13_hv_nmos w=400u l=1u ng=20 m=1
.ends
"""


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_only_the_group_keeps_its_mismatch():
    assert switched_off(attribution.without_mismatch(PREAMP, "pair", "preamp")) == {"XRL1A", "XQ1", "XC1A", "XMT"}
    assert switched_off(attribution.without_mismatch(PREAMP, "npn", "preamp")) == {"XM1", "XM2", "XRL1A", "XC1A", "XMT"}
    assert switched_off(attribution.without_mismatch(PREAMP, "rest", "preamp")) == {"XM1", "XM2", "XRL1A", "XQ1"}
    # the latch group is the whole strongArm and nothing of the preamp
    assert switched_off(attribution.without_mismatch(PREAMP, "latch", "preamp")) == {
        "XM1", "XM2", "XRL1A", "XQ1", "XC1A", "XMT"}
    assert not switched_off(attribution.without_mismatch("XM1 a b c d sg13_hv_nmos w=1u l=1u\n", "latch", "strongarm"))


def test_every_kit_device_is_in_exactly_one_group():
    names = [line.split()[0] for line in PREAMP.splitlines() if line.startswith("X")]
    for name in names:
        keeping = [group for group in [*attribution.GROUPS, "rest"] if attribution.in_group(group, "preamp", name)]
        assert len(keeping) == 1, (name, keeping)


def write_run(folder, values):
    for k, value in enumerate(values, 1):
        log = folder / "spec" / "trip" / f"tt_sample_{k}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"some output\noffset_mv = {value}\nshift_mv = 0.1\n")


def test_sigma_of_known_offsets(tmp_path):
    write_run(tmp_path, [1.0, -1.0, 3.0, -3.0])
    values, voids = attribution.offsets(tmp_path)
    assert sorted(values.values()) == [-3.0, -1.0, 1.0, 3.0]
    assert not voids
    # sample sigma: sqrt((1 + 1 + 9 + 9) / 3)
    assert attribution.sigma(list(values.values())) == pytest.approx(math.sqrt(20 / 3))


def test_a_void_run_is_counted_and_left_out(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 4.0])
    log = tmp_path / "spec" / "trip" / "tt_sample_2" / "run.log"
    log.write_text("doAnalyses: pause requested\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
                   "Error: cycle 26: lat did not rise\n")
    values, voids = attribution.offsets(tmp_path)
    assert values == {"tt_sample_1": 1.0, "tt_sample_3": 4.0}
    assert list(voids) == ["tt_sample_2"] and "Timestep too small" in voids["tt_sample_2"]


def test_a_run_with_neither_offset_nor_error_fails(tmp_path):
    write_run(tmp_path, [1.0, 2.0])
    log = tmp_path / "spec" / "trip" / "tt_sample_2" / "run.log"
    log.write_text("offset_mv = 1.0x\nshift_mv = 0.1\n")
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path)
    log.write_text("")
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path)


def test_every_run_void_fails(tmp_path):
    write_run(tmp_path, [1.0])
    (tmp_path / "spec" / "trip" / "tt_sample_1" / "run.log").write_text("Error: the offset search ended at the edge of its range\n")
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path)


def test_table_adds_the_groups_in_quadrature(tmp_path, capsys):
    # sigmas 3 and 4 give 5 in quadrature, whatever order the groups come in
    for name, values in [("small", [3.0, -3.0]), ("large", [4.0, -4.0]), ("all", [5.0, -5.0])]:
        write_run(tmp_path / name, [value / math.sqrt(2) for value in values])
    for order in (["small", "large"], ["large", "small"]):
        assert attribution.main(["table", *[str(tmp_path / name) for name in order], "--whole", str(tmp_path / "all")]) == 0
        lines = capsys.readouterr().out.splitlines()
        assert "| groups in quadrature | | | 5.000 |" in lines
        assert lines[-1] == "| all | 2 | 0 | 5.000 |"


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path / "nothing")
    with pytest.raises(ValueError):
        attribution.sigma([1.0])
