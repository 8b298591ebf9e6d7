import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "activ": (1, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "topmetal2": (134, 0),
}

TIE = {"activ": [(-1, 0, 0, 1)], "psd": [(-1, 0, 0, 1)]}


def draw(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def check(path, *options):
    result = subprocess.run([sys.executable, "-m", "sorrel_trip.rules", str(path), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = ([-+.0-9eE]+)$", result.stdout, re.M)}
    return result, figures


def nplus_at(far_x):
    # a 2 um wide N+ area whose far edge lies far_x from the tie edge
    return {"activ": [(far_x - 2, 0, far_x, 1)]}


def test_clean_layout_passes(tmp_path):
    # a pmos and an n tap inside NWell, neither of them N+ in PWell nor a substrate tie
    well = {
        "nwell": [(30, -5, 50, 5)],
        "activ": [(35, 0, 36, 1), (45, 0, 46, 1)],
        "psd": [(34.5, -0.5, 36.5, 1.5)],
    }
    metal = {
        "metal1": [(0, 10, 0.5, 12), (0.75, 10, 0.95, 12)],
        "metal3": [(0, 20, 12, 32), (12.7, 20, 13, 32)],
        "topmetal2": [(0, 40, 6, 100), (11.5, 40, 13.5, 100)],
    }
    result, figures = check(draw(tmp_path / "clean.gds", merge(TIE, nplus_at(5), well, metal)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr
    assert figures["nplus_areas"] == 1
    assert figures["lu_b_um"] == pytest.approx(5, abs=0.1)
    assert figures["space_metal1_um"] == pytest.approx(0.25)
    assert figures["space_wide10_metal3_um"] == pytest.approx(0.7)
    assert figures["space_topmetal2_um"] == pytest.approx(5.5)
    assert figures["lu_b_violations"] == 0
    assert figures["spacing_violations"] == 0


@pytest.mark.parametrize("far_um, code", [(25, 1), (15, 0)])
def test_lu_b_distance(tmp_path, far_um, code):
    result, figures = check(draw(tmp_path / "lu.gds", merge(TIE, nplus_at(far_um))))
    assert result.returncode == code
    assert figures["lu_b_um"] == pytest.approx(far_um, abs=0.1)
    assert figures["lu_b_violations"] == code
    assert ("Error: LU.b" in result.stdout) == bool(code)


def test_lu_b_is_euclidean(tmp_path):
    # the far corner is 18 um and 16 um away on the axes, 24.08 um in a straight line
    shapes = {"activ": [(-1, -1, 0, 0), (17, 15, 18, 16)], "psd": [(-1, -1, 0, 0)]}
    result, figures = check(draw(tmp_path / "diagonal.gds", shapes))
    assert result.returncode == 1
    assert figures["lu_b_um"] == pytest.approx(24.083, abs=0.1)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = merge(nplus_at(5), {"nwell": [(-3, -2, 0.5, 3)], "activ": [(-1, 0, 0, 1)],
                                 "psd": [(-1, 0, 0, 1)]})
    result, figures = check(draw(tmp_path / "nwell.gds", shapes))
    assert result.returncode == 1
    assert figures["substrate_ties"] == 0
    assert "lu_b_um" not in figures
    assert "Error: LU.b" in result.stdout


@pytest.mark.parametrize("layer, line, neighbour, space_um, code, figure", [
    ("metal1", (0, 0, 0.5, 2), 0.2, 0.21, 1, "space_metal1_um"),
    ("metal1", (0, 0, 0.5, 2), 0.2, 0.23, 0, "space_metal1_um"),
    ("metal3", (0, 0, 12, 12), 0.3, 0.5, 1, "space_wide10_metal3_um"),
    ("metal3", (0, 0, 12, 12), 0.3, 0.65, 0, "space_wide10_metal3_um"),
    ("topmetal2", (0, 0, 6, 60), 2, 4.9, 1, "space_topmetal2_um"),
    ("topmetal2", (0, 0, 6, 60), 2, 5.1, 0, "space_topmetal2_um"),
])
def test_wide_line_space(tmp_path, layer, line, neighbour, space_um, code, figure):
    left = line[2] + space_um
    shapes = {layer: [line, (left, line[1], left + neighbour, line[3])]}
    result, figures = check(draw(tmp_path / "wide.gds", shapes))
    assert result.returncode == code, result.stdout
    assert figures[figure] == pytest.approx(space_um)
    assert figures["spacing_violations"] == code
    assert ("Error: " in result.stdout) == bool(code)


def test_narrow_pair_is_not_wide(tmp_path):
    shapes = {"metal1": [(0, 0, 0.2, 2), (0.41, 0, 0.61, 2)]}
    result, figures = check(draw(tmp_path / "narrow.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert figures["wide_lines_metal1"] == 0
    assert "space_metal1_um" not in figures


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def garbled_after_header(path):
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(7).randbytes(4096))


@pytest.mark.parametrize("make", [
    lambda path: None,
    lambda path: path.write_bytes(b""),
    garbled,
    garbled_after_header,
], ids=["missing", "empty", "garbled", "garbled_after_header"])
def test_bad_gds_fails(tmp_path, make):
    path = tmp_path / "bad.gds"
    make(path)
    result, figures = check(path)
    assert result.returncode == 2
    assert figures == {}
    assert result.stderr.startswith("Error:")


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path / "two.gds", merge(TIE, nplus_at(5)), cells=("first", "second"))
    assert check(path)[0].returncode == 2
    assert check(path, "--cell", "absent")[0].returncode == 2
    assert check(path, "--cell", "second")[0].returncode == 0


def test_measure_only_lists_violations_and_exits_zero(tmp_path):
    path = draw(tmp_path / "lu.gds", merge(TIE, nplus_at(25)))
    result, figures = check(path, "--measure-only")
    assert result.returncode == 0
    assert figures["lu_b_violations"] == 1
    assert "violation: LU.b" in result.stdout
    assert "Error" not in result.stdout
    # a GDS that can't be read still fails
    assert check(tmp_path / "absent.gds", "--measure-only")[0].returncode == 2


def netlist(path, ports):
    path.write_text(f"* extracted\n.subckt other a b\n.ends\n.subckt TOP {ports[0]}\n+ {' '.join(ports[1:])} w=1\n"
                    "c1 a b 1f\n.ends\n")
    return path


def labelled(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    index = layout.layer(*LAYERS["metal1"])
    for k, label in enumerate(labels):
        cell.shapes(index).insert(db.DBox(k, 0, k + 0.5, 0.5))
        cell.shapes(index).insert(db.DText(label, k + 0.25, 0.25))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("labels, unlabelled", [(["a", "b", "c"], 0), (["a", "c"], 1), (["b"], 2)])
def test_ports_are_labelled(tmp_path, labels, unlabelled):
    result, figures = check(labelled(tmp_path / "ports.gds", labels),
                            "--netlist", str(netlist(tmp_path / "top.spice", ["a", "b", "c"])))
    assert figures["ports_unlabelled"] == unlabelled
    assert result.returncode == (2 if unlabelled else 0)


@pytest.mark.parametrize("make", [
    lambda path: None,
    lambda path: path.write_text("* no subcircuit of the top cell\n.subckt other a\n.ends\n"),
], ids=["missing", "no_subcircuit"])
def test_bad_netlist_fails(tmp_path, make):
    path = tmp_path / "top.spice"
    make(path)
    result, figures = check(labelled(tmp_path / "ports.gds", ["a"]), "--netlist", str(path))
    assert result.returncode == 2
    assert figures == {}
    assert result.stderr.startswith("Error:")
