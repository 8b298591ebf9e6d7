import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))
import typeout  # noqa: E402

CELLS = ["preamp"]


def areas(text):
    return {key: float(value) for key, value in re.findall(r"(as|ad|ps|pd)=([0-9.]+)", text)}


def test_junctions_of_four_fingers():
    # three source strips (two outer) and two inner drain strips of 10 um
    got = areas(typeout.junctions(40.0, 4))
    assert got == pytest.approx({"as": 10.6, "ad": 7.6, "ps": 62.12, "pd": 41.52}, rel=1e-3)


def test_junctions_of_one_finger():
    got = areas(typeout.junctions(1.6, 1))
    assert got == pytest.approx({"as": 0.544, "ad": 0.544, "ps": 3.88, "pd": 3.88}, rel=1e-3)


def test_two_fingers_share_the_drain():
    got = areas(typeout.junctions(4.0, 2))
    assert got["as"] == pytest.approx(1.36)
    assert got["ad"] == pytest.approx(0.76)
    assert got["as"] > got["ad"]


def test_lengths():
    assert typeout.um("0.45u") == pytest.approx(0.45)
    assert typeout.um("450n") == pytest.approx(0.45)
    with pytest.raises(ValueError):
        typeout.um("0.45q")


@pytest.mark.parametrize("text", [
    "cell x\npins vdd:io vss:io a:in\ngroup g\nnmos M1 a a vss vss w=1u l=1u\nresistor R1 a b 1k\n",
    "cell x\ngroup g\nnmos M1 a a vss vss w=1u l=1u\n",
    "cell x\npins vdd:io vss:io a:in\nnmos M1 a a vss vss w=1u l=1u\n",
    "",
])
def test_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        typeout.parse(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        typeout.parse(tmp_path / "none.txt")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_current(tmp_path, cell):
    typeout.main(["--out", str(tmp_path), str(ROOT / "xschem" / "src" / f"{cell}.txt")])
    subprocess.run([sys.executable, str(ROOT / "xschem" / "draft" / f"{cell}.py"), str(tmp_path / f"{cell}.sch")],
                   check=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{cell}{suffix}").read_text() == (ROOT / "xschem" / f"{cell}{suffix}").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_listing(cell):
    """Every listed device comes out of xschem on the listed nets with its sizes."""
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), "run make netlist first"
    lines = {line.split()[0]: line.split() for line in netlist.read_text().splitlines()
             if line[:1] in ("X", "c")}
    _, pins, rows = typeout.parse(ROOT / "xschem" / "src" / f"{cell}.txt")
    header = next(line for line in netlist.read_text().splitlines() if line.startswith("**.subckt"))
    assert header.split()[2:] == [name for name, _ in pins]
    count = 0
    for _, _, devices in rows:
        for words, _ in devices:
            count += 1
            if words[0] == "cap":
                assert lines[words[1]][1:4] == words[2:5]
                continue
            line = lines["X" + words[1]]
            if words[0] == "npn":
                assert line[1:6] == words[2:6] + ["npn13G2"] and line[6] == words[6]
                continue
            if words[0] in ("rppd", "cmim"):
                assert line[1:3] == words[2:4]
                assert line[3:5] == ["vss", "rppd"] if words[0] == "rppd" else line[3] == "cap_cmim"
                assert all(size in line for size in words[4:])
                continue
            assert line[1:5] == words[2:6]
            assert line[5] == f"sg13_hv_{words[0]}"
            for key in ("w", "l"):
                assert f"{key}={dict(w.split('=') for w in words[6:])[key]}" in line
    assert count == len(lines)


DRAWN = {
    "clkgen": (["vdd", "vss", "clk", "lat", "eq", "eq_b", "ref", "ref_b", "smp", "smp_b"], 42),
    "strongarm": (["vdd", "vss", "inp", "inn", "clk", "dp", "dn"], 11),
    "srlatch": (["vdd", "vss", "dp", "dn", "outp", "outn"], 26),
}


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_drawn_cell_netlist(cell):
    """A drawn cell keeps its ports, and every device has a rated length and junctions for its width."""
    ports, count = DRAWN[cell]
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), "run make netlist first"
    text = netlist.read_text()
    header = next(line for line in text.splitlines() if line.startswith("**.subckt"))
    assert header.split()[2:] == ports
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == count
    rated = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
    for words in devices:
        params = dict(word.split("=") for word in words[6:])
        assert typeout.um(params["l"]) >= rated[words[5]], words[0]
        width = typeout.um(params["w"])
        fingers = int(params.get("ng", "1"))
        assert areas(" ".join(words)) == pytest.approx(areas(typeout.junctions(width, fingers)), rel=1e-3), words[0]
