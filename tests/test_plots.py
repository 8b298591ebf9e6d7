"""The plot script's input checks, its power-up deck edit and its reading of the power-up record."""
from pathlib import Path

import pytest

from sorrel_trip import plots

CASES = Path(__file__).parent / "cases"
RUNS = Path(__file__).parents[1] / "doc" / "runs"
DECK = """sorrel_trip power-up
.control
foreach start 1 2
  tran 0.2n $&tstop_c 0 0.5n uic
  let err = 0
  destroy all
end
.endc
.end
"""


def test_made_up_delay_case_reads():
    series = plots.read_delay(CASES / "delay_vs_overdrive.csv")
    assert set(series) == {(corner, view) for corner in plots.CORNERS for view in ("model", "extracted")}
    assert series["tt", "model"][0] == (0.1, 4.6)
    assert series["tt", "model"][-1] == (100.0, 1.7)


def test_missing_delay_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plots.read_delay(tmp_path / "delay_vs_overdrive.csv")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("corner,overdrive_mv,delay_ns\ntt,5,2.7\n")
    with pytest.raises(ValueError, match="no column view"):
        plots.read_delay(path)


@pytest.mark.parametrize("garbled", ["2.7x", "", "nan"])
def test_garbled_delay_fails(tmp_path, garbled):
    path = tmp_path / "delay.csv"
    text = (CASES / "delay_vs_overdrive.csv").read_text()
    path.write_text(text.replace("tt,5,2.75,extracted", f"tt,5,{garbled},extracted"))
    with pytest.raises(ValueError, match="line 10"):
        plots.read_delay(path)


def test_unknown_view_fails(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("corner,overdrive_mv,delay_ns,view\ntt,5,2.7,schematic\n")
    with pytest.raises(ValueError, match="neither model nor extracted"):
        plots.read_delay(path)


def test_no_plot_written_when_an_input_is_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plots.make_plots(tmp_path / "out", tmp_path)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("delay, edge", [(0, 0), (1.9, 1.9), (2.5, -2.5), (3.6, -1.4), (4.5, -0.5)])
def test_ripple_edge_nearest_the_clock_edge(delay, edge):
    assert plots.edge_time(delay) == pytest.approx(edge)


def test_ripple_void_runs_are_left_out(tmp_path):
    path = tmp_path / "ripple.csv"
    path.write_text("corner,sample,ripple_delay_ns,status,offset_mv,shift_mv,searches_mv\n"
                    "tt,1,4.5,ok,0.15,0.36,0.1 0.2\n"
                    "tt,1,0.3,void,,,\n"
                    "tt,1,0.5,ok,0.15,0.28,0.1 0.2\n")
    assert plots.read_ripple(path) == {("tt", "1"): [(-0.5, 0.36), (0.5, 0.28)]}


def test_ripple_garbled_shift_fails(tmp_path):
    path = tmp_path / "ripple.csv"
    path.write_text("corner,sample,ripple_delay_ns,status,offset_mv,shift_mv,searches_mv\ntt,1,4.5,ok,0.15,,\n")
    with pytest.raises(ValueError, match="line 2, shift_mv"):
        plots.read_ripple(path)


def test_committed_ripple_sweeps_read():
    for name in ("ripple_sweep_window.csv", "ripple_sweep_coarse.csv"):
        series = plots.read_ripple(RUNS / name)
        assert {corner for corner, _ in series} == set(plots.CORNERS)


def test_powerup_record_known_answer():
    record = plots.read_record((CASES / "powerup_record.txt").read_text(), cycles=3)
    assert record == {1: [-590.323, -12.5, 0.75], 2: [-205.65, 3.25, -0.5]}


@pytest.mark.parametrize("name", ["powerup_record_garbled.txt", "powerup_record_void.txt"])
def test_powerup_record_garbled_fails(name):
    with pytest.raises(ValueError, match="line 5"):
        plots.read_record((CASES / name).read_text(), cycles=3)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:3],
    lambda lines: lines + ["1 3 0.8"],
    lambda lines: lines[:2] + ["1 3 0.75 mV"] + lines[3:],
    lambda lines: lines[:1] + ["1 2.5 -12.5"] + lines[2:],
])
def test_powerup_record_incomplete_fails(edit):
    lines = (CASES / "powerup_record.txt").read_text().splitlines()
    with pytest.raises(ValueError):
        plots.read_record("\n".join(edit(lines)), cycles=3)


def test_powerup_csv_round_trip(tmp_path):
    record = plots.read_record((CASES / "powerup_record.txt").read_text(), cycles=3)
    plots.write_powerup_csv(record, tmp_path / "powerup.csv")
    series = plots.read_powerup(tmp_path / "powerup.csv")
    assert series == {"1": [(1, -590.323), (2, -12.5), (3, 0.75)], "2": [(1, -205.65), (2, 3.25), (3, -0.5)]}


def test_powerup_deck_writes_the_record_after_its_transient():
    deck = plots.powerup_deck(DECK, cycles=3).splitlines()
    tran = next(index for index, line in enumerate(deck) if line.strip().startswith("tran "))
    assert deck[tran + 1].strip().startswith("let cm_signed = (v(xdut.pre_p) + v(xdut.pre_n)) / 2")
    assert "  while cycle <= 3" in deck
    assert sum(plots.RECORD in line for line in deck) == 2


@pytest.mark.parametrize("deck", [DECK.replace("  tran", "  * tran"), DECK.replace("foreach start 1 2", "foreach run 1 2")])
def test_powerup_deck_of_another_shape_fails(deck):
    with pytest.raises(ValueError):
        plots.powerup_deck(deck)


def test_plots_are_small(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for name in ("ripple_sweep_window.csv", "ripple_sweep_coarse.csv"):
        (runs / name).write_text((RUNS / name).read_text())
    record = plots.read_record((CASES / "powerup_record.txt").read_text(), cycles=3)
    plots.write_powerup_csv(record, runs / "powerup_cm_tt.csv")
    written = plots.make_plots(tmp_path / "out", runs, CASES / "delay_vs_overdrive.csv")
    assert len(written) == 3
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
        assert int.from_bytes(path.read_bytes()[16:20], "big") == 640
        assert int.from_bytes(path.read_bytes()[20:24], "big") == 400
