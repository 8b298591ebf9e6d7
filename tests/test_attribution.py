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
    values = attribution.offsets(tmp_path)
    assert sorted(values) == [-3.0, -1.0, 1.0, 3.0]
    # sample sigma: sqrt((1 + 1 + 9 + 9) / 3)
    assert attribution.sigma(values) == pytest.approx(math.sqrt(20 / 3))


def test_a_run_without_an_offset_fails(tmp_path):
    write_run(tmp_path, [1.0, 2.0])
    log = tmp_path / "spec" / "trip" / "tt_sample_2" / "run.log"
    log.write_text("Error: the offset search ended at the edge of its range\n")
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        attribution.offsets(tmp_path / "nothing")
    with pytest.raises(ValueError):
        attribution.sigma([1.0])
